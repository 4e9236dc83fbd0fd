// Logic bench top

`timescale 1ns / 1ps

module logic_top;

  logic        ref_in = 1'b0;
  logic        rst_n = 1'b1;
  logic        div_out;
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

  // Divider driven by the plant: 0 stopped, 1 running, 2 following ref_in
  logic [1:0]  div_mode = 2'd0;
  logic [31:0] out_period_fs = 32'd2000000;
  logic signed [31:0] align_ps = 0;
  logic [31:0] ratio_sum = '0;
  logic [31:0] div_edges = '0;
  logic [3:0]  ratio_min = 4'd15;
  logic [3:0]  ratio_max = 4'd0;
  logic        ratio_seen = 1'b0;

  real period_ns;
  real delay_ns;

  mastip_ctrl controller (
    .ref_in       (ref_in),
    .rst_n        (rst_n),
    .div_out      (div_out),
    .address      (address),
    .write_data   (write_data),
    .write_strobe (write_strobe),
    .read_data    (read_data),
    .en           (en),
    .hold         (hold),
    .vsel         (vsel),
    .band         (band),
    .damp         (damp),
    .cal          (cal),
    .clk_en       (clk_en),
    .ratio        (ratio),
    .cancel       (cancel)
  );

  // Reference at 50 MHz
  always #10 ref_in = ~ref_in;

  // Record the ratio that each divider cycle runs at
  task automatic take_ratio();
    ratio_sum  = ratio_sum + ratio;
    div_edges  = div_edges + 1;
    ratio_seen = 1'b1;
    if (ratio < ratio_min) ratio_min = ratio;
    if (ratio > ratio_max) ratio_max = ratio;
  endtask

  // Run the divider from the plant's period
  // Each cycle lasts ratio output periods, with the ratio the modulator presents at its rising edge.
  logic divider_run = 1'b0;
  logic divider_follow = 1'b0;

  initial forever begin
    period_ns = ratio * out_period_fs * 1.0e-6;
    if (div_mode == 2'd1 && period_ns > 0.1) begin
      take_ratio();
      divider_run = 1'b1;
      #(period_ns / 2) divider_run = 1'b0;
      #(period_ns / 2);
    end else begin
      divider_run = 1'b0;
      @(posedge ref_in or div_mode);
    end
  end

  // Follow ref_in at align_ps, ahead of it when negative
  always @(posedge ref_in) begin
    if (div_mode == 2'd2) begin
      delay_ns = align_ps < 0 ? 20.0 + align_ps * 1.0e-3 : align_ps * 1.0e-3;
      divider_follow <= #(delay_ns) 1'b1;
      divider_follow <= #(delay_ns + 10.0) 1'b0;
    end
  end

  always @(posedge divider_follow)
    if (div_mode == 2'd2)
      take_ratio();

  assign div_out = div_mode == 2'd2 ? divider_follow : divider_run;

endmodule
