// MASH 1-1 ratio modulator

module mastip_mash #(
  parameter logic [3:0]  RESET_RATIO = 4'd8,
  parameter logic [22:0] DITHER_SEED = 23'h2AAAAA
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load_toggle,
  input  logic [3:0]  n_int,
  input  logic [15:0] frac,
  input  logic        frac_en,
  input  logic        dither_en,
  input  logic        cancel_en,
  output logic        load_ack,
  output logic        loaded,
  output logic [3:0]  ratio,
  output logic [4:0]  cancel
);

  localparam logic [3:0] RATIO_MIN = 4'd4;
  localparam logic [3:0] RATIO_MAX = 4'd15;

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [1:0]  toggle_sync;
  logic        toggle_seen;
  logic        word_valid;

  logic [3:0]  word_n_int;
  logic [15:0] word_frac;
  logic        word_frac_en;
  logic        word_dither_en;

  logic [22:0] lfsr;
  logic [15:0] acc1;
  logic [15:0] acc2;
  logic        carry1_last;
  logic        carry2_last;

  logic        dither;
  logic [16:0] sum1;
  logic [16:0] sum2;
  logic        carry1;
  logic        carry2;
  (* keep *) logic [3:0] ratio_down;
  (* keep *) logic [3:0] ratio_same;
  (* keep *) logic [3:0] ratio_up;
  (* keep *) logic [3:0] ratio_up2;
  (* keep *) logic [3:0] ratio_low;
  (* keep *) logic [3:0] ratio_high;
  logic [3:0]  next_ratio;

  logic [1:0]  cancel_sync;
  logic [4:0]  sixteenths;
  logic [4:0]  code_low;
  logic [4:0]  code_high;
  logic [4:0]  code_now;
  logic [4:0]  code_next;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Take the setting word on each toggle
  // The word is held by the sender from its toggle until this side's ack comes back, so it is
  // sampled here only after the toggle itself has passed two flops.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      toggle_sync <= 2'b00;
      toggle_seen <= 1'b0;
      word_valid  <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[0], load_toggle};
      if (toggle_sync[1] != toggle_seen) begin
        toggle_seen <= toggle_sync[1];
        word_valid  <= 1'b1;
      end
    end
  end

  // Clock the word's registers only at a toggle
  logic word_clock;

  mastip_clock_gate word_gate (.clk(clk), .enable(toggle_sync[1] != toggle_seen), .gated_clk(word_clock));

  always_ff @(posedge word_clock or negedge reset_n) begin
    if (!reset_n) begin
      word_n_int     <= RESET_RATIO;
      word_frac      <= '0;
      word_frac_en   <= 1'b0;
      word_dither_en <= 1'b0;
    end else begin
      word_n_int     <= n_int;
      word_frac      <= frac;
      word_frac_en   <= frac_en;
      word_dither_en <= dither_en;
    end
  end

  assign load_ack = toggle_seen;

  // Dither source, PRBS23 (x^23 + x^18 + 1)
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      lfsr <= DITHER_SEED;
    else if (word_frac_en)
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
  end

  // The dither bit averages half an LSB, which raises N by about 7.6e-6.
  assign dither = word_dither_en & lfsr[22];

  // Run the second accumulator on the registered first
  // The second stage adds acc1 a cycle after the first made it, and carry1 is delayed to match,
  // so the ratio sequence is that of the plain cascade one edge later with one 16-bit add a cycle.
  mastip_prefix_add #(.WIDTH(16)) first_add (
    .a(acc1), .b(word_frac), .carry_in(dither), .sum(sum1[15:0]), .carry_out(sum1[16])
  );
  mastip_prefix_add #(.WIDTH(16)) second_add (
    .a(acc2), .b(acc1), .carry_in(1'b0), .sum(sum2[15:0]), .carry_out(sum2[16])
  );

  assign carry1 = sum1[16];
  assign carry2 = sum2[16];

  // Form n_int + c1 + c2 - c2[n-1] and clamp it to the divider's range
  // The four clamped outcomes come from the word alone, the registered carries pick two of them,
  // and the late carry2 picks one. Each stage is kept as its own net in synthesis.
  function automatic logic [3:0] clamp_ratio(input logic [5:0] value);
    clamp_ratio = value[5] || value < {2'b00, RATIO_MIN} ? RATIO_MIN
                : value > {2'b00, RATIO_MAX}              ? RATIO_MAX
                : value[3:0];
  endfunction

  assign ratio_down = clamp_ratio({2'b00, word_n_int} - 6'd1);
  assign ratio_same = clamp_ratio({2'b00, word_n_int});
  assign ratio_up   = clamp_ratio({2'b00, word_n_int} + 6'd1);
  assign ratio_up2  = clamp_ratio({2'b00, word_n_int} + 6'd2);

  always_comb begin
    case ({carry1_last, carry2_last})
      2'b00:   begin ratio_low = ratio_same; ratio_high = ratio_up;   end
      2'b10:   begin ratio_low = ratio_up;   ratio_high = ratio_up2;  end
      2'b01:   begin ratio_low = ratio_down; ratio_high = ratio_same; end
      default: begin ratio_low = ratio_same; ratio_high = ratio_up;   end
    endcase
  end

  assign next_ratio = carry2 ? ratio_high : ratio_low;

  // Hold the accumulators cleared while the fraction is off
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      acc1        <= '0;
      acc2        <= '0;
      carry1_last <= 1'b0;
      carry2_last <= 1'b0;
    end else if (!word_frac_en) begin
      acc1        <= '0;
      acc2        <= '0;
      carry1_last <= 1'b0;
      carry2_last <= 1'b0;
    end else begin
      acc1        <= sum1[15:0];
      acc2        <= sum2[15:0];
      carry1_last <= carry1;
      carry2_last <= carry2;
    end
  end

  // Ratio register, loaded one edge after its word
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ratio  <= RESET_RATIO;
      loaded <= 1'b0;
    end else begin
      loaded <= word_valid;
      if (!word_frac_en)
        ratio <= ratio_same;
      else
        ratio <= next_ratio;
    end
  end

  // Edge error of the ratio being formed, in sign and magnitude
  // The error is e2 before less e2 after, which is carry2 - acc1 / 2^16. It is rounded to
  // sixteenths with ties towards minus, so only acc1[15:11] is needed, and clamped to 15.
  assign sixteenths = {1'b0, acc1[15:12]} + {4'd0, acc1[11]};
  assign code_low   = {sixteenths != 5'd0, sixteenths[4] ? 4'd15 : sixteenths[3:0]};
  assign code_high  = {1'b0, sixteenths == 5'd0 ? 4'd15 : 4'd0 - sixteenths[3:0]};
  assign code_now   = carry2 ? code_high : code_low;

  // Bring cancel_en into this domain
  // Two flops, so a host write takes effect at a div_out edge without waiting for a hop, and
  // the code switches between whole codes.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      cancel_sync <= 2'b00;
    else
      cancel_sync <= {cancel_sync[0], cancel_en};
  end

  // Delay the code one edge behind its ratio
  // The mmd takes the ratio presented after edge k - 1 just before edge k, and that ratio ends
  // edge k + 1. The cancel cell takes its code at edge k and spends it on edge k, so the code
  // must trail its ratio by one register to meet its own edge.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code_next <= '0;
      cancel    <= '0;
    end else begin
      code_next <= word_frac_en ? code_now : 5'd0;
      cancel    <= cancel_sync[1] ? code_next : 5'd0;
    end
  end

endmodule

// Sklansky prefix adder
// The kit's full adders ripple at about a nanosecond a bit at the slow corner, so each prefix
// level is kept as its own net, which stops synthesis from folding the tree back into a chain.
/* verilator lint_off DECLFILENAME */
module mastip_prefix_add #(
  parameter int WIDTH = 16
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic             carry_in,
  output logic [WIDTH-1:0] sum,
  output logic             carry_out
);

  localparam int LEVELS = $clog2(WIDTH + 1);

  // Bit 0 of each level stands for the carry in
  (* keep *) logic [WIDTH:0] generate_bits [LEVELS + 1];
  (* keep *) logic [WIDTH:0] propagate_bits [LEVELS + 1];

  assign generate_bits[0]  = {a & b, carry_in};
  assign propagate_bits[0] = {a ^ b, 1'b0};

  // Combine each bit with the top of the block below it
  for (genvar level = 0; level < LEVELS; level++) begin : levels
    for (genvar bit_index = 0; bit_index <= WIDTH; bit_index++) begin : bits
      if (((bit_index >> level) & 1) != 0) begin : combine
        localparam int FROM = ((bit_index >> level) << level) - 1;
        assign generate_bits[level + 1][bit_index] = generate_bits[level][bit_index] |
            (propagate_bits[level][bit_index] & generate_bits[level][FROM]);
        assign propagate_bits[level + 1][bit_index] = propagate_bits[level][bit_index] &
            propagate_bits[level][FROM];
      end else begin : pass
        assign generate_bits[level + 1][bit_index]  = generate_bits[level][bit_index];
        assign propagate_bits[level + 1][bit_index] = propagate_bits[level][bit_index];
      end
    end
  end

  assign sum       = propagate_bits[0][WIDTH:1] ^ generate_bits[LEVELS][WIDTH-1:0];
  assign carry_out = generate_bits[LEVELS][WIDTH];

endmodule

// Clock gate
/* verilator lint_off DECLFILENAME */
// Synthesis takes the flow's gate, which maps to the kit's latch-based sky130_fd_sc_hd__dlclkp.
// The model latches the enable while the clock is low, as that cell does.
module mastip_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
