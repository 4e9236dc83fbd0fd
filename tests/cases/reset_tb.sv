// Reset testbench of the control logic

`timescale 1ns / 1ps

module reset_tb;

  logic        ref_in = 1'b0;
  logic        rst_n = 1'b1;
  logic        div_out = 1'b0;
  logic [4:0]  address = '0;
  logic [15:0] write_data = '0;
  logic        write_strobe = 1'b0;
  logic [15:0] read_data;
  logic        en;
  logic        hold;
  logic        vsel;
  logic [2:0]  band;
  logic [3:0]  damp;
  logic        cal;
  logic        clk_en;
  logic [3:0]  ratio;
  logic [4:0]  cancel;

  logic        div_running;
  integer      samples;
  string       phase;

  mastip_ctrl controller (.*);

  always #10 ref_in = ~ref_in;

  // Run div_out at 70 MHz when asked, as during a band search
  always #7.1 if (div_running) div_out = ~div_out;

  // Report every unknown output by name
  task automatic check(input string name, input logic [15:0] value, input int width);
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) begin
        $display("unknown %s %s at %0t ps", name, phase, $time);
        return;
      end
  endtask

  task automatic sample();
    check("read_data", read_data, 16);
    check("en", {15'd0, en}, 1);
    check("hold", {15'd0, hold}, 1);
    check("vsel", {15'd0, vsel}, 1);
    check("band", {13'd0, band}, 3);
    check("damp", {12'd0, damp}, 4);
    check("cal", {15'd0, cal}, 1);
    check("clk_en", {15'd0, clk_en}, 1);
    check("ratio", {12'd0, ratio}, 4);
    check("cancel", {11'd0, cancel}, 5);
    check("modulator.load_ack", {15'd0, controller.modulator.load_ack}, 1);
    check("modulator.loaded", {15'd0, controller.modulator.loaded}, 1);
    check("modulator.ratio", {12'd0, controller.modulator.ratio}, 4);
    check("modulator.cancel", {11'd0, controller.modulator.cancel}, 5);
    samples++;
  endtask

  task automatic write(input logic [4:0] where, input logic [15:0] data);
    @(negedge ref_in);
    address = where;
    write_data = data;
    write_strobe = 1'b1;
    @(negedge ref_in);
    write_strobe = 1'b0;
  endtask

  initial begin
    samples = 0;
    if (!$value$plusargs("div_running=%d", div_running)) div_running = 1'b0;
    $display("reset_tb: div_out %s", div_running ? "running" : "stopped");

    // Assert reset, then sample through it
    #3 rst_n = 1'b0;
    phase = "during reset";
    repeat (40) #5 sample();

    // Release between clock edges and sample after it
    #3 rst_n = 1'b1;
    phase = "after reset";
    repeat (100) #5 sample();

    // Start the sequencer and sample while it waits for the oscillator
    write(5'h01, 16'd10);
    write(5'h00, 16'h0019);
    phase = "after start";
    repeat (2000) #5 sample();

    // Reset again in the middle of the sequence
    rst_n = 1'b0;
    phase = "during a second reset";
    repeat (20) #5 sample();
    rst_n = 1'b1;
    phase = "after a second reset";
    repeat (100) #5 sample();

    $display("reset_tb: done, %0d samples", samples);
    $finish;
  end

endmodule
