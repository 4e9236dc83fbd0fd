// MASH 1-1 ratio modulator

module mastip_mash #(
  parameter logic [3:0]  RESET_RATIO = 4'd8,
  parameter logic [22:0] DITHER_SEED = 23'h2AAAAA
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  n_int,
  input  logic [15:0] frac,
  input  logic        frac_en,
  input  logic        dither_en,
  output logic [3:0]  ratio
);

  logic [22:0] lfsr;
  logic [15:0] acc1;
  logic [15:0] acc2;
  logic        carry2_last;

  logic        dither;
  logic [16:0] sum1;
  logic [16:0] sum2;
  logic        carry1;
  logic        carry2;
  logic [3:0]  next_ratio;

  // Dither source, PRBS23 (x^23 + x^18 + 1)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lfsr <= DITHER_SEED;
    else
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
  end

  // The dither bit averages half an LSB, which raises N by about 7.6e-6.
  assign dither = dither_en & lfsr[22];

  // Cascade both accumulators in one cycle
  assign sum1   = {1'b0, acc1} + {1'b0, frac} + {16'd0, dither};
  assign carry1 = sum1[16];
  assign sum2   = {1'b0, acc2} + {1'b0, sum1[15:0]};
  assign carry2 = sum2[16];

  // Form n_int + c1 + c2 - c2[n-1], modulo 16
  assign next_ratio = n_int + {3'd0, carry1} + {3'd0, carry2} - {3'd0, carry2_last};

  // Hold the accumulators cleared while the fraction is off
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1        <= '0;
      acc2        <= '0;
      carry2_last <= 1'b0;
    end else if (!frac_en) begin
      acc1        <= '0;
      acc2        <= '0;
      carry2_last <= 1'b0;
    end else begin
      acc1        <= sum1[15:0];
      acc2        <= sum2[15:0];
      carry2_last <= carry2;
    end
  end

  // Ratio register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      ratio <= RESET_RATIO;
    else if (!frac_en)
      ratio <= n_int;
    else
      ratio <= next_ratio;
  end

endmodule
