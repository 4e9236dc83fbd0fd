// MASH modulator testbench

`timescale 1ns / 1ps

module mash_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  n_int;
  logic [15:0] frac;
  logic        frac_en;
  logic        dither_en;
  logic        cancel_en;
  logic        load_toggle = 1'b0;
  logic        load_ack;
  logic        loaded;
  logic [3:0]  ratio;
  logic [4:0]  cancel;

  integer cycles;
  integer value;
  integer file;
  string  out_path;

  mastip_mash dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .load_toggle (load_toggle),
    .n_int       (n_int),
    .frac        (frac),
    .frac_en     (frac_en),
    .dither_en   (dither_en),
    .cancel_en   (cancel_en),
    .load_ack    (load_ack),
    .loaded      (loaded),
    .ratio       (ratio),
    .cancel      (cancel)
  );

  always #10 clk = ~clk;

  initial begin
    // Read the settings
    n_int = 4'd10;
    frac = 16'd5243;
    frac_en = 1'b1;
    dither_en = 1'b0;
    cancel_en = 1'b1;
    cycles = 3000;
    out_path = "ratio.txt";
    if ($value$plusargs("n_int=%d", value)) n_int = value[3:0];
    if ($value$plusargs("frac=%d", value)) frac = value[15:0];
    if ($value$plusargs("frac_en=%d", value)) frac_en = value[0];
    if ($value$plusargs("dither_en=%d", value)) dither_en = value[0];
    if ($value$plusargs("cancel_en=%d", value)) cancel_en = value[0];
    if ($value$plusargs("cycles=%d", value)) cycles = value;
    if (!$value$plusargs("out=%s", out_path)) out_path = "ratio.txt";

    file = $fopen(out_path, "w");
    if (file == 0) begin
      $display("mash_tb: cannot open %s", out_path);
      $finish;
    end
    $fdisplay(file, "# mash_tb n_int=%0d frac=%0d frac_en=%0d dither_en=%0d cancel_en=%0d cycles=%0d",
              n_int, frac, frac_en, dither_en, cancel_en, cycles);

    // Release reset between clock edges and send the word
    #35 rst_n = 1'b1;
    load_toggle = 1'b1;

    // Wait for the ratio register to take the word
    do begin
      @(posedge clk);
      #1;
    end while (!loaded || load_ack !== load_toggle);
    $fdisplay(file, "%0d %0d", ratio, cancel);

    // Record the ratio and code registers after every further rising edge
    repeat (cycles - 1) begin
      @(posedge clk);
      #1 $fdisplay(file, "%0d %0d", ratio, cancel);
    end

    $fdisplay(file, "# end %0d", cycles);
    $fclose(file);
    $display("mash_tb: wrote %0d ratios and codes to %s", cycles, out_path);
    $finish;
  end

endmodule
