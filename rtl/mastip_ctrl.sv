// Mastip control logic

module mastip_ctrl #(
  parameter int BIAS_CYCLES   = 128,
  parameter int OSC_CYCLES    = 128,
  parameter int SETTLE_CYCLES = 64,
  parameter int GATE_CYCLES   = 8,
  parameter int ACK_TIMEOUT   = 4096,
  parameter int LOCK_TIMEOUT  = 32
) (
  input  logic        ref_in,
  input  logic        rst_n,
  input  logic        div_out,

  input  logic [4:0]  address,
  input  logic [15:0] write_data,
  input  logic        write_strobe,
  output logic [15:0] read_data,

  output logic        en,
  output logic        hold,
  output logic        vsel,
  output logic [2:0]  band,
  output logic [3:0]  damp,
  output logic        cal,
  output logic        clk_en,
  output logic [3:0]  ratio,
  output logic [4:0]  cancel
);

  // Register addresses
  localparam logic [4:0] ADDR_CTRL      = 5'h00;
  localparam logic [4:0] ADDR_N_INT     = 5'h01;
  localparam logic [4:0] ADDR_FRAC      = 5'h02;
  localparam logic [4:0] ADDR_BAND      = 5'h03;
  localparam logic [4:0] ADDR_DAMP      = 5'h04;
  localparam logic [4:0] ADDR_LOCKCFG   = 5'h05;
  localparam logic [4:0] ADDR_STATUS    = 5'h06;
  localparam logic [4:0] ADDR_CAL_LOW   = 5'h08;
  localparam logic [4:0] ADDR_CAL_HIGH  = 5'h09;

  // Sequencer states
  localparam logic [3:0] S_IDLE      = 4'd0;
  localparam logic [3:0] S_BIAS      = 4'd1;
  localparam logic [3:0] S_OSC_ON    = 4'd2;
  localparam logic [3:0] S_LOAD      = 4'd3;
  localparam logic [3:0] S_SEARCH    = 4'd4;
  localparam logic [3:0] S_CHOOSE    = 4'd5;
  localparam logic [3:0] S_DAMP_CAL  = 4'd6;
  localparam logic [3:0] S_DAMP_CODE = 4'd7;
  localparam logic [3:0] S_CLOSE     = 4'd8;
  localparam logic [3:0] S_LOCK_WAIT = 4'd9;
  localparam logic [3:0] S_LOCKED    = 4'd10;
  localparam logic [3:0] S_GATE_OFF  = 4'd11;
  localparam logic [3:0] S_FAIL      = 4'd12;

  // Count window of 1024 reference cycles, so counts scale to f_ref / 65536 by 64
  localparam int          WINDOW_LOG2 = 10;
  localparam int          WORD_SHIFT  = 16 - WINDOW_LOG2;
  localparam logic [13:0] WINDOW      = 14'd1 << WINDOW_LOG2;

  // Damping constants, 8 * 2 pi * f_c / f_ref in 1/65536 for 1.05 and 1.0 MHz
  localparam logic [3:0]  CAL_CODE      = 4'd8;
  localparam logic [17:0] DAMP_K        = 18'd69179;
  localparam logic [17:0] DAMP_K_LOW    = 18'd65884;
  // Floor of 0.97 MHz: the plan's 0.95 MHz edge with the counts' 2 %, which a code rounded
  // towards the 1.0 MHz target would cross by up to half a code
  localparam logic [17:0] DAMP_K_FLOOR  = 18'd63907;
  localparam logic [19:0] LOW_TARGET    = 20'd8 << 16;

  // Reference-domain reset
  logic [1:0] ref_reset_sync;
  logic       ref_reset_n;

  always_ff @(posedge ref_in or negedge rst_n) begin
    if (!rst_n)
      ref_reset_sync <= 2'b00;
    else
      ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  assign ref_reset_n = ref_reset_sync[1];

  // Gated reference clocks, enabled at the end of the module
  logic host_clock;
  logic sequencer_clock;
  logic divider_clock;
  logic first_clock;
  logic value_clock;
  logic gray_clock;

  // Cycle counter and modulator on div_out

  logic        window_open;
  logic [1:0]  div_reset_sync;
  logic        div_reset_n;
  logic [1:0]  window_sync;
  logic [13:0] div_count;
  logic [13:0] div_gray;

  always_ff @(posedge div_out or negedge rst_n) begin
    if (!rst_n)
      div_reset_sync <= 2'b00;
    else
      div_reset_sync <= {div_reset_sync[0], 1'b1};
  end

  assign div_reset_n = div_reset_sync[1];

  // Count div_out cycles while the synchronised window is open
  always_ff @(posedge div_out or negedge div_reset_n) begin
    if (!div_reset_n) begin
      window_sync <= 2'b00;
      div_count   <= '0;
      div_gray    <= '0;
    end else begin
      window_sync <= {window_sync[0], window_open};
      if (window_sync[1]) begin
        div_count <= div_count + 14'd1;
        div_gray  <= (div_count + 14'd1) ^ ((div_count + 14'd1) >> 1);
      end
    end
  end

  logic        xfer_toggle;
  logic [3:0]  xfer_n_int;
  logic [15:0] xfer_frac;
  logic        xfer_frac_en;
  logic        xfer_dither_en;
  logic        load_ack;
  logic        cancel_en;

  // The ack already tells the sequencer that the word is in.
  /* verilator lint_off UNUSEDSIGNAL */
  logic        mash_loaded;
  /* verilator lint_on UNUSEDSIGNAL */

  mastip_mash modulator (
    .clk         (div_out),
    .rst_n       (rst_n),
    .load_toggle (xfer_toggle),
    .n_int       (xfer_n_int),
    .frac        (xfer_frac),
    .frac_en     (xfer_frac_en),
    .dither_en   (xfer_dither_en),
    .cancel_en   (cancel_en),
    .load_ack    (load_ack),
    .loaded      (mash_loaded),
    .ratio       (ratio),
    .cancel      (cancel)
  );

  // Crossings into the reference domain

  logic [13:0] gray_meta;
  logic [13:0] gray_sync;
  logic [13:0] count_now;
  logic [1:0]  ack_sync;

  always_ff @(posedge ref_in or negedge ref_reset_n) begin
    if (!ref_reset_n)
      ack_sync <= 2'b00;
    else
      ack_sync <= {ack_sync[0], load_ack};
  end

  // Synchronise the Gray count only while a window opens or drains
  // Both captures read the count two edges after it was sampled, and each phase is at least three
  // cycles long, so the count taken is the same as with the synchronizer always running.
  always_ff @(posedge gray_clock or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end
  end

  // Convert the synchronised Gray count
  for (genvar i = 0; i < 14; i++) begin : gray_bits
    assign count_now[i] = ^gray_sync[13:i];
  end

  // Host registers

  logic        start;
  logic        frac_en;
  logic        dither_en;
  logic        auto_band;
  logic        auto_damp;
  logic [3:0]  n_int_reg;
  logic [15:0] frac_reg;
  logic [2:0]  band_reg;
  logic [3:0]  damp_reg;
  logic [3:0]  lock_log2;
  logic [3:0]  lock_tolerance;
  logic [3:0]  lock_windows;
  logic [3:0]  loss_windows;
  logic        hop_pending;
  logic        hop_taken;
  logic [3:0]  shadow_n_int;
  logic [15:0] shadow_frac;
  logic        shadow_frac_en;
  logic        shadow_dither_en;
  logic        bad_setting;
  logic        lol;
  logic        lol_set;
  logic        locked;
  logic        cal_done;
  logic        cal_fail;
  logic        band_found;
  logic [3:0]  state;
  logic [15:0] range_word [16];
  logic [15:0] cal_word [2];
  logic [2:0]  band_use;
  logic [3:0]  damp_use;

  logic [3:0]  n_int_max;
  logic [3:0]  n_int_write;
  logic        n_int_bad;
  logic        write_frac_en;
  logic        hop_write;
  logic [3:0]  write_nibble;

  assign write_frac_en = write_data[1];
  assign hop_write     = write_strobe && address == ADDR_CTRL && write_data[5];
  assign write_nibble  = write_data[3:0];

  // Clamp N_INT against the setting in force
  always_comb begin
    n_int_max = frac_en ? 4'd11 : 4'd12;
    n_int_bad = 1'b0;
    if (write_strobe && address == ADDR_CTRL)
      n_int_max = write_frac_en ? 4'd11 : 4'd12;
    n_int_write = n_int_reg;
    if (write_strobe && address == ADDR_N_INT) begin
      if (write_data < 16'd6) begin
        n_int_write = 4'd6;
        n_int_bad   = 1'b1;
      end else if (write_data > {12'd0, n_int_max}) begin
        n_int_write = n_int_max;
        n_int_bad   = 1'b1;
      end else begin
        n_int_write = write_nibble;
      end
    end else if (n_int_reg > n_int_max) begin
      n_int_write = n_int_max;
      n_int_bad   = 1'b1;
    end
  end

  always_ff @(posedge host_clock or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      start          <= 1'b0;
      frac_en        <= 1'b0;
      dither_en      <= 1'b0;
      auto_band      <= 1'b1;
      auto_damp      <= 1'b1;
      cancel_en      <= 1'b1;
      n_int_reg      <= 4'd8;
      frac_reg       <= '0;
      band_reg       <= '0;
      damp_reg       <= CAL_CODE;
      lock_log2      <= 4'd8;
      lock_tolerance <= 4'd1;
      lock_windows   <= 4'd2;
      loss_windows   <= 4'd4;
      hop_pending    <= 1'b0;
      shadow_n_int     <= 4'd8;
      shadow_frac      <= '0;
      shadow_frac_en   <= 1'b0;
      shadow_dither_en <= 1'b0;
      bad_setting    <= 1'b0;
      lol            <= 1'b0;
    end else begin
      n_int_reg <= n_int_write;
      if (n_int_bad)
        bad_setting <= 1'b1;
      if (hop_taken)
        hop_pending <= 1'b0;
      if (lol_set)
        lol <= 1'b1;

      if (write_strobe) begin
        case (address)
          ADDR_CTRL: begin
            start     <= write_data[0];
            frac_en   <= write_data[1];
            dither_en <= write_data[2];
            auto_band <= write_data[3];
            auto_damp <= write_data[4];
            cancel_en <= write_data[6];
            // Copy the setting as one word at the request, so later writes wait for the next hop
            if (write_data[5]) begin
              hop_pending      <= 1'b1;
              shadow_n_int     <= n_int_write;
              shadow_frac      <= frac_reg;
              shadow_frac_en   <= write_data[1];
              shadow_dither_en <= write_data[2];
            end
            if (write_data[15:7] != '0)
              bad_setting <= 1'b1;
          end
          ADDR_FRAC:
            frac_reg <= write_data;
          ADDR_BAND: begin
            band_reg <= write_data > 16'd7 ? 3'd7 : write_data[2:0];
            if (write_data > 16'd7)
              bad_setting <= 1'b1;
          end
          ADDR_DAMP: begin
            if (write_data == 16'd0 || write_data > 16'd15) begin
              damp_reg    <= write_data == 16'd0 ? 4'd1 : 4'd15;
              bad_setting <= 1'b1;
            end else begin
              damp_reg <= write_data[3:0];
            end
          end
          ADDR_LOCKCFG: begin
            lock_log2      <= write_data[3:0] < 4'd4 ? 4'd4 : (write_data[3:0] > 4'd12 ? 4'd12 : write_data[3:0]);
            lock_tolerance <= write_data[7:4];
            lock_windows   <= write_data[11:8] == 4'd0 ? 4'd1 : write_data[11:8];
            loss_windows   <= write_data[15:12] == 4'd0 ? 4'd1 : write_data[15:12];
            if (write_data[3:0] < 4'd4 || write_data[3:0] > 4'd12 ||
                write_data[11:8] == 4'd0 || write_data[15:12] == 4'd0)
              bad_setting <= 1'b1;
          end
          ADDR_STATUS: begin
            if (write_data[3])
              lol <= 1'b0;
            if (write_data[4])
              bad_setting <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // Read port
  always_ff @(posedge ref_in or negedge ref_reset_n) begin
    if (!ref_reset_n)
      read_data <= '0;
    else if (address[4])
      read_data <= range_word[address[3:0]];
    else begin
      case (address)
        ADDR_CTRL:     read_data <= {9'd0, cancel_en, hop_pending, auto_damp, auto_band, dither_en, frac_en, start};
        ADDR_N_INT:    read_data <= {12'd0, n_int_reg};
        ADDR_FRAC:     read_data <= frac_reg;
        ADDR_BAND:     read_data <= {12'd0, band_found, band_use};
        ADDR_DAMP:     read_data <= {12'd0, damp_use};
        ADDR_LOCKCFG:  read_data <= {loss_windows, lock_windows, lock_tolerance, lock_log2};
        ADDR_STATUS:   read_data <= {4'd0, state, 2'd0, hop_pending, bad_setting, lol, cal_fail, cal_done, locked};
        ADDR_CAL_LOW:  read_data <= cal_word[0];
        ADDR_CAL_HIGH: read_data <= cal_word[1];
        default:       read_data <= '0;
      endcase
    end
  end

  // Count windows

  localparam logic [2:0] C_IDLE   = 3'd0;
  localparam logic [2:0] C_SETTLE = 3'd1;
  localparam logic [2:0] C_OPEN   = 3'd2;
  localparam logic [2:0] C_DRAIN  = 3'd3;
  localparam logic [2:0] C_DONE   = 3'd4;

  // The window's close needs three div_out cycles to reach the counter and two reference cycles
  // to come back, and div_out may run at a third of the reference during a search.
  localparam logic [13:0] DRAIN_CYCLES = 14'd16;

  logic [2:0]  count_phase;
  logic        count_start;
  logic        count_long;
  logic [13:0] count_timer;
  logic [13:0] count_first;
  logic [13:0] count_value;
  logic        count_done;
  logic [13:0] lock_length;
  logic [13:0] settle_length;

  assign lock_length   = 14'd1 << lock_log2;
  assign settle_length = count_long ? 14'(SETTLE_CYCLES) : 14'd2;
  assign count_done    = count_phase == C_DONE;

  always_ff @(posedge ref_in or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      count_phase <= C_IDLE;
      count_timer <= '0;
      window_open <= 1'b0;
    end else begin
      case (count_phase)
        C_IDLE:
          if (count_start) begin
            count_phase <= C_SETTLE;
            count_timer <= settle_length;
          end
        C_SETTLE:
          if (count_timer == 14'd0) begin
            window_open <= 1'b1;
            count_timer <= (count_long ? WINDOW : lock_length) - 14'd1;
            count_phase <= C_OPEN;
          end else
            count_timer <= count_timer - 14'd1;
        C_OPEN:
          if (count_timer == 14'd0) begin
            window_open <= 1'b0;
            count_timer <= DRAIN_CYCLES;
            count_phase <= C_DRAIN;
          end else
            count_timer <= count_timer - 14'd1;
        C_DRAIN:
          if (count_timer == 14'd0)
            count_phase <= C_DONE;
          else
            count_timer <= count_timer - 14'd1;
        default:
          count_phase <= C_IDLE;
      endcase
    end
  end

  // Take the count at the window's open and close
  always_ff @(posedge first_clock or negedge ref_reset_n) begin
    if (!ref_reset_n)
      count_first <= '0;
    else
      count_first <= count_now;
  end

  always_ff @(posedge value_clock or negedge ref_reset_n) begin
    if (!ref_reset_n)
      count_value <= '0;
    else
      count_value <= count_now - count_first;
  end

  // Shared divider

  logic        divide_start;
  logic [39:0] divide_numerator;
  logic [23:0] divide_denominator;
  logic [39:0] divide_quotient;
  logic [23:0] divide_remainder;
  logic [5:0]  divide_bits;
  logic        divide_busy;
  logic [24:0] divide_trial;
  logic [23:0] divide_difference;

  assign divide_trial      = {divide_remainder, divide_numerator[39]};
  assign divide_difference = divide_trial[23:0] - divide_denominator;

  // Divide one bit a cycle
  always_ff @(posedge divider_clock or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      divide_quotient  <= '0;
      divide_remainder <= '0;
      divide_bits      <= '0;
      divide_busy      <= 1'b0;
    end else if (divide_start) begin
      divide_quotient  <= '0;
      divide_remainder <= '0;
      divide_bits      <= 6'd40;
      divide_busy      <= 1'b1;
    end else if (divide_busy) begin
      if (divide_trial >= {1'b0, divide_denominator}) begin
        divide_remainder <= divide_difference;
        divide_quotient  <= {divide_quotient[38:0], 1'b1};
      end else begin
        divide_remainder <= divide_trial[23:0];
        divide_quotient  <= {divide_quotient[38:0], 1'b0};
      end
      divide_bits <= divide_bits - 6'd1;
      if (divide_bits == 6'd1)
        divide_busy <= 1'b0;
    end
  end

  // Sequencer

  logic [3:0]  work_n_int;
  logic [15:0] work_frac;
  logic        work_frac_en;
  logic        work_dither_en;
  logic [19:0] target;
  logic [19:0] hop_target;

  logic [13:0] timer;
  logic [12:0] ack_timer;
  logic        sending;
  logic [2:0]  search_band;
  logic        search_vsel;
  logic        counting;
  logic [3:0]  step;
  logic [2:0]  scan_band;
  logic        scan_found;
  logic [2:0]  best_band;
  logic [25:0] best_distance;
  logic [2:0]  near_band;
  logic [25:0] near_distance;
  logic [3:0]  window_count;
  logic [5:0]  wait_windows;
  logic        in_band_hop;

  logic [16:0] step_low;
  logic [16:0] step_high;
  logic [17:0] step_target;
  logic [3:0]  code_trial;
  logic [3:0]  code_best;
  logic [3:0]  damp_cal;

  // Target in f_ref / 65536, with FRAC ignored in the integer setting
  assign target     = {work_n_int, work_frac_en ? work_frac : 16'd0};
  assign hop_target = {shadow_n_int, shadow_frac_en ? shadow_frac : 16'd0};

  // Frequencies of a band's stored counts, in f_ref / 65536
  function automatic logic [23:0] band_frequency(input logic [15:0] word);
    band_frequency = ({12'd0, word[11:0]} * {20'd0, word[15:12]}) << WORD_SHIFT;
  endfunction

  logic [2:0]  pick_band;
  logic [19:0] test_frequency;
  logic [23:0] band_low;
  logic [23:0] band_high;
  logic        band_rises;
  logic signed [26:0] band_low_margin;
  logic signed [26:0] band_high_margin;
  logic        band_fits;
  logic [25:0] band_distance;
  logic        hop_ready;

  // Read one band at a time, the scanned one while choosing and the chosen one otherwise
  assign pick_band      = state == S_CHOOSE ? scan_band : band_use;
  assign test_frequency = state == S_CHOOSE ? target : hop_target;

  // Test a band against a target with the margin at 0.6 and 1.2 V
  // The counts at 0.7 and 1.1 V extend by a quarter of their span to 0.6 and 1.2 V, so the
  // test 1.05 * f(0.6) <= f <= f(1.2) / 1.05 becomes 21 (5 lo - hi) <= 80 f and
  // 21 f <= 5 (5 hi - lo) in integers. The differences are registered ahead of the products.
  function automatic logic signed [26:0] band_margin(input logic [23:0] outer, input logic [23:0] inner);
    band_margin = 27'sd5 * $signed({3'd0, outer}) - $signed({3'd0, inner});
  endfunction

  function automatic logic band_holds(input logic signed [26:0] low_margin,
                                      input logic signed [26:0] high_margin,
                                      input logic [19:0] frequency);
    band_holds = (36'sd21 * 36'(low_margin) <= 36'sd80 * $signed({16'd0, frequency})) &&
                 (36'sd21 * $signed({16'd0, frequency}) <= 36'sd5 * 36'(high_margin));
  endfunction

  // Scale the band's counts, form their margins and test them, one stage a cycle
  // The band choice waits for the three stages, and a hop is taken only once its word has passed
  // the last one. The first two stages depend on the band alone.
  always_ff @(posedge sequencer_clock or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      band_low      <= '0;
      band_high     <= '0;
      band_rises       <= 1'b0;
      band_low_margin  <= '0;
      band_high_margin <= '0;
      band_fits     <= 1'b0;
      band_distance <= '0;
      hop_ready     <= 1'b0;
    end else begin
      band_low      <= band_frequency(range_word[{pick_band, 1'b0}]);
      band_high     <= band_frequency(range_word[{pick_band, 1'b1}]);
      band_rises       <= band_high > band_low;
      band_low_margin  <= band_margin(band_low, band_high);
      band_high_margin <= band_margin(band_high, band_low);
      band_fits     <= band_rises && band_holds(band_low_margin, band_high_margin, test_frequency);
      band_distance <= {2'b00, band_low} + {2'b00, band_high} >= {5'd0, test_frequency, 1'b0}
                       ? {2'b00, band_low} + {2'b00, band_high} - {5'd0, test_frequency, 1'b0}
                       : {5'd0, test_frequency, 1'b0} - {2'b00, band_low} - {2'b00, band_high};
      hop_ready     <= hop_pending && !hop_write;
    end
  end

  // Lock window comparison
  logic        window_match;
  logic [13:0] window_error;

  assign window_error = count_value >= lock_length ? count_value - lock_length : lock_length - count_value;
  assign window_match = window_error <= {10'd0, lock_tolerance};

  // Counts stored as {ratio, count}, saturated at 12 bits
  logic [15:0] count_word;

  assign count_word = {work_n_int, count_value > 14'd4095 ? 12'd4095 : count_value[11:0]};

  // Interpolation terms of the damping code
  logic [23:0] cal_low_frequency;
  logic [23:0] cal_high_frequency;
  logic [16:0] step_span;
  logic        step_falls;
  logic [23:0] target_offset;
  logic        target_below;
  logic [23:0] band_span;

  assign cal_low_frequency  = band_low;
  assign cal_high_frequency = band_high;
  assign step_falls    = step_high < step_low;
  assign step_span     = step_falls ? step_low - step_high : step_high - step_low;
  assign target_below  = {4'd0, target} < cal_low_frequency;
  assign target_offset = target_below ? cal_low_frequency - {4'd0, target} : {4'd0, target} - cal_low_frequency;
  assign band_span     = cal_high_frequency - cal_low_frequency;

  logic [17:0] damp_k;
  logic [22:0] code_product;

  assign damp_k       = work_frac_en && target < LOW_TARGET ? DAMP_K_LOW : DAMP_K;
  assign code_product = {5'd0, step_target} * {18'd0, code_trial, 1'b0} - {5'd0, step_target};

  // Crossover of the rounded code against the floor
  logic [21:0] floor_product;

  assign floor_product = {4'd0, step_target} * {18'd0, damp_cal};

  always_ff @(posedge sequencer_clock or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      state          <= S_IDLE;
      en             <= 1'b0;
      hold           <= 1'b1;
      vsel           <= 1'b0;
      cal            <= 1'b0;
      clk_en         <= 1'b0;
      locked         <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      band_found     <= 1'b0;
      lol_set        <= 1'b0;
      hop_taken      <= 1'b0;
      work_n_int     <= 4'd8;
      work_frac      <= '0;
      work_frac_en   <= 1'b0;
      work_dither_en <= 1'b0;
      xfer_toggle    <= 1'b0;
      xfer_n_int     <= 4'd8;
      xfer_frac      <= '0;
      xfer_frac_en   <= 1'b0;
      xfer_dither_en <= 1'b0;
      timer          <= '0;
      ack_timer      <= '0;
      sending        <= 1'b0;
      search_band    <= '0;
      search_vsel    <= 1'b0;
      counting       <= 1'b0;
      count_start    <= 1'b0;
      count_long     <= 1'b1;
      step           <= '0;
      scan_band      <= '0;
      scan_found     <= 1'b0;
      best_band      <= '0;
      best_distance  <= '0;
      near_band      <= '0;
      near_distance  <= '0;
      band_use       <= '0;
      window_count   <= '0;
      wait_windows   <= '0;
      in_band_hop    <= 1'b0;
      divide_start   <= 1'b0;
      divide_numerator   <= '0;
      divide_denominator <= '0;
      step_low       <= '0;
      step_high      <= '0;
      step_target    <= '0;
      code_trial     <= '0;
      code_best      <= '0;
      damp_cal       <= CAL_CODE;
      for (int i = 0; i < 16; i++)
        range_word[i] <= '0;
      cal_word[0]    <= '0;
      cal_word[1]    <= '0;
    end else begin
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      lol_set      <= 1'b0;
      hop_taken    <= 1'b0;

      // Shift the divider's numerator out as it divides
      if (divide_busy)
        divide_numerator <= {divide_numerator[38:0], 1'b0};

      if (!start && state != S_IDLE) begin
        state    <= S_IDLE;
        en       <= 1'b0;
        clk_en   <= 1'b0;
        hold     <= 1'b1;
        cal      <= 1'b0;
        locked   <= 1'b0;
        counting <= 1'b0;
      end else begin
        case (state)

          S_IDLE: begin
            en     <= 1'b0;
            hold   <= 1'b1;
            clk_en <= 1'b0;
            if (start && count_phase == C_IDLE) begin
              work_n_int     <= n_int_reg;
              work_frac      <= frac_reg;
              work_frac_en   <= frac_en;
              work_dither_en <= dither_en;
              hop_taken      <= 1'b1;
              en             <= 1'b1;
              timer          <= 14'(BIAS_CYCLES);
              state          <= S_BIAS;
            end
          end

          S_BIAS:
            if (timer == 14'd0) begin
              timer <= 14'(OSC_CYCLES);
              state <= S_OSC_ON;
            end else
              timer <= timer - 14'd1;

          S_OSC_ON:
            if (timer == 14'd0) begin
              sending <= 1'b0;
              state   <= S_LOAD;
            end else
              timer <= timer - 14'd1;

          // Load N_INT as a fixed ratio for the counts
          S_LOAD: begin
            hold     <= 1'b1;
            cal      <= 1'b0;
            locked   <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            if (!sending) begin
              if (hop_pending) begin
                work_n_int     <= shadow_n_int;
                work_frac      <= shadow_frac;
                work_frac_en   <= shadow_frac_en;
                work_dither_en <= shadow_dither_en;
                hop_taken      <= 1'b1;
                xfer_n_int     <= shadow_n_int;
              end else
                xfer_n_int <= work_n_int;
              xfer_frac      <= '0;
              xfer_frac_en   <= 1'b0;
              xfer_dither_en <= 1'b0;
              xfer_toggle    <= ~xfer_toggle;
              ack_timer      <= 13'(ACK_TIMEOUT);
              sending        <= 1'b1;
            end else if (ack_sync[1] == xfer_toggle) begin
              sending     <= 1'b0;
              band_found  <= 1'b0;
              search_band <= auto_band ? 3'd0 : band_reg;
              search_vsel <= 1'b0;
              counting    <= 1'b0;
              state       <= S_SEARCH;
            end else if (ack_timer == 13'd0) begin
              sending  <= 1'b0;
              cal_fail <= 1'b1;
              state    <= S_FAIL;
            end else
              ack_timer <= ack_timer - 13'd1;
          end

          // Count each band at both hold voltages
          S_SEARCH: begin
            hold <= 1'b1;
            vsel <= search_vsel;
            if (!counting) begin
              count_long  <= 1'b1;
              count_start <= 1'b1;
              counting    <= 1'b1;
            end else if (count_done) begin
              counting <= 1'b0;
              range_word[{search_band, search_vsel}] <= count_word;
              if (!search_vsel)
                search_vsel <= 1'b1;
              else if (auto_band && search_band != 3'd7) begin
                search_vsel <= 1'b0;
                search_band <= search_band + 3'd1;
              end else begin
                search_vsel   <= 1'b0;
                scan_band     <= auto_band ? 3'd0 : band_reg;
                scan_found    <= 1'b0;
                best_distance <= '1;
                near_distance <= '1;
                step          <= '0;
                state         <= S_CHOOSE;
              end
            end
          end

          // Pick the qualifying band whose centre is nearest, four cycles a band
          S_CHOOSE: begin
            search_vsel <= 1'b0;
            counting    <= 1'b0;
            if (!auto_band) begin
              band_use   <= band_reg;
              band_found <= 1'b1;
              step       <= '0;
              state      <= S_DAMP_CAL;
            end else if (step != 4'd3) begin
              step <= step + 4'd1;
            end else begin
              if (band_distance < near_distance) begin
                near_distance <= band_distance;
                near_band     <= scan_band;
              end
              if (band_fits && band_distance < best_distance) begin
                best_distance <= band_distance;
                best_band     <= scan_band;
                scan_found    <= 1'b1;
              end
              step <= '0;
              if (scan_band != 3'd7)
                scan_band <= scan_band + 3'd1;
              else
                state <= S_DAMP_CAL;
            end
          end

          // Count the chosen band with the cal current on, at both hold voltages
          S_DAMP_CAL: begin
            if (step == 4'd0) begin
              if (auto_band && !scan_found) begin
                band_use <= near_band;
                cal_fail <= 1'b1;
                state    <= S_FAIL;
              end else begin
                if (auto_band)
                  band_use <= best_band;
                band_found <= 1'b1;
                step       <= 4'd1;
              end
            end else if (hop_pending && !counting) begin
              sending <= 1'b0;
              state   <= S_LOAD;
            end else if (!auto_damp) begin
              cal      <= 1'b0;
              cal_done <= 1'b1;
              step     <= '0;
              state    <= S_CLOSE;
            end else begin
              cal  <= 1'b1;
              vsel <= search_vsel;
              if (!counting) begin
                count_long  <= 1'b1;
                count_start <= 1'b1;
                counting    <= 1'b1;
              end else if (count_done) begin
                counting <= 1'b0;
                cal_word[search_vsel] <= count_word;
                if (!search_vsel)
                  search_vsel <= 1'b1;
                else begin
                  cal         <= 1'b0;
                  search_vsel <= 1'b0;
                  step        <= '0;
                  in_band_hop <= 1'b0;
                  state       <= S_DAMP_CODE;
                end
              end
            end
          end

          // Set the code from the relative step at the target
          S_DAMP_CODE: begin
            case (step)
              4'd0: begin
                divide_numerator   <= cal_word[0][11:0] > range_word[{band_use, 1'b0}][11:0]
                                      ? {12'd0, cal_word[0][11:0] - range_word[{band_use, 1'b0}][11:0], 16'd0} : '0;
                divide_denominator <= {12'd0, range_word[{band_use, 1'b0}][11:0]};
                divide_start       <= 1'b1;
                step               <= 4'd1;
              end
              4'd1:
                if (!divide_busy && !divide_start) begin
                  step_low           <= divide_quotient > 40'h1FFFF ? 17'h1FFFF : divide_quotient[16:0];
                  divide_numerator   <= cal_word[1][11:0] > range_word[{band_use, 1'b1}][11:0]
                                        ? {12'd0, cal_word[1][11:0] - range_word[{band_use, 1'b1}][11:0], 16'd0} : '0;
                  divide_denominator <= {12'd0, range_word[{band_use, 1'b1}][11:0]};
                  divide_start       <= 1'b1;
                  step               <= 4'd2;
                end
              4'd2:
                if (!divide_busy && !divide_start) begin
                  step_high          <= divide_quotient > 40'h1FFFF ? 17'h1FFFF : divide_quotient[16:0];
                  step               <= 4'd3;
                end
              // Hold the product's operands a cycle ahead of the multiply
              4'd3: begin
                divide_numerator   <= {23'd0, step_span};
                divide_denominator <= target_offset;
                step               <= 4'd4;
              end
              4'd4: begin
                divide_numerator   <= {23'd0, divide_numerator[16:0]} * {16'd0, divide_denominator};
                divide_denominator <= band_span == '0 ? 24'd1 : band_span;
                divide_start       <= 1'b1;
                step               <= 4'd5;
              end
              4'd5:
                if (!divide_busy && !divide_start) begin
                  if (band_span == '0 || step_span == '0)
                    step_target <= {1'b0, step_low};
                  else if (step_falls != target_below)
                    step_target <= divide_quotient >= {23'd0, step_low} ? 18'd0 : {1'b0, step_low} - divide_quotient[17:0];
                  else if ({23'd0, step_low} + divide_quotient > 40'h3FFFF)
                    step_target <= 18'h3FFFF;
                  else
                    step_target <= {1'b0, step_low} + divide_quotient[17:0];
                  code_trial <= 4'd1;
                  code_best  <= 4'd1;
                  step       <= 4'd6;
                end
              4'd6: begin
                if (step_target == '0)
                  code_best <= 4'd15;
                else if (code_product <= {4'd0, damp_k, 1'b0})
                  code_best <= code_trial;
                if (code_trial == 4'd15) begin
                  damp_cal <= step_target == '0 || code_product <= {4'd0, damp_k, 1'b0} ? 4'd15 : code_best;
                  step     <= 4'd7;
                end else
                  code_trial <= code_trial + 4'd1;
              end
              // One code up where the rounded code falls under the floor
              4'd7: begin
                if (damp_cal != 4'd15 && floor_product < {4'd0, DAMP_K_FLOOR})
                  damp_cal <= damp_cal + 4'd1;
                cal_done <= 1'b1;
                step     <= '0;
                state    <= S_CLOSE;
              end
              default:
                step <= '0;
            endcase
          end

          // Load the whole setting and release the loop
          S_CLOSE: begin
            if (hop_pending && !in_band_hop) begin
              sending <= 1'b0;
              state   <= S_LOAD;
            end else if (!sending) begin
              xfer_n_int     <= work_n_int;
              xfer_frac      <= work_frac;
              xfer_frac_en   <= work_frac_en;
              xfer_dither_en <= work_dither_en;
              xfer_toggle    <= ~xfer_toggle;
              ack_timer      <= 13'(ACK_TIMEOUT);
              sending        <= 1'b1;
              vsel           <= {5'd0, target, 1'b0} > {2'b00, band_low} + {2'b00, band_high};
            end else if (ack_sync[1] == xfer_toggle) begin
              sending      <= 1'b0;
              hold         <= 1'b0;
              in_band_hop  <= 1'b0;
              window_count <= '0;
              wait_windows <= '0;
              counting     <= 1'b0;
              state        <= S_LOCK_WAIT;
            end else if (ack_timer == 13'd0) begin
              sending  <= 1'b0;
              cal_fail <= 1'b1;
              clk_en   <= 1'b0;
              hold     <= 1'b1;
              state    <= S_FAIL;
            end else
              ack_timer <= ack_timer - 13'd1;
          end

          // Count lock windows until enough match in a row
          S_LOCK_WAIT, S_LOCKED: begin
            if (!counting) begin
              if (hop_pending && cal_done && !cal_fail) begin
                if (hop_ready) begin
                  work_n_int     <= shadow_n_int;
                  work_frac      <= shadow_frac;
                  work_frac_en   <= shadow_frac_en;
                  work_dither_en <= shadow_dither_en;
                  hop_taken      <= 1'b1;
                  locked         <= 1'b0;
                  if (band_fits && auto_band) begin
                    in_band_hop <= 1'b1;
                    step        <= '0;
                    state       <= auto_damp ? S_DAMP_CODE : S_CLOSE;
                  end else begin
                    clk_en <= 1'b0;
                    timer  <= 14'(GATE_CYCLES);
                    state  <= S_GATE_OFF;
                  end
                end
              end else begin
                count_long  <= 1'b0;
                count_start <= 1'b1;
                counting    <= 1'b1;
              end
            end else if (count_done) begin
              counting <= 1'b0;
              if (window_match) begin
                window_count <= '0;
                wait_windows <= '0;
                if (state == S_LOCKED || window_count + 4'd1 >= lock_windows) begin
                  locked <= 1'b1;
                  clk_en <= 1'b1;
                  state  <= S_LOCKED;
                end else
                  window_count <= window_count + 4'd1;
              end else if (state == S_LOCKED) begin
                locked       <= 1'b0;
                lol_set      <= 1'b1;
                window_count <= window_count + 4'd1;
                if (window_count + 4'd1 >= loss_windows) begin
                  clk_en <= 1'b0;
                  timer  <= 14'(GATE_CYCLES);
                  state  <= S_GATE_OFF;
                end
              end else begin
                window_count <= '0;
                wait_windows <= wait_windows + 6'd1;
                if (wait_windows + 6'd1 >= 6'(LOCK_TIMEOUT)) begin
                  lol_set <= 1'b1;
                  clk_en  <= 1'b0;
                  timer   <= 14'(GATE_CYCLES);
                  state   <= S_GATE_OFF;
                end
              end
            end
          end

          // Close the tile's clock before the hold
          S_GATE_OFF: begin
            clk_en <= 1'b0;
            locked <= 1'b0;
            if (timer == 14'd0) begin
              hold    <= 1'b1;
              sending <= 1'b0;
              state   <= S_LOAD;
            end else
              timer <= timer - 14'd1;
          end

          // Park the nearest band in hold until a hop
          S_FAIL: begin
            hold   <= 1'b1;
            clk_en <= 1'b0;
            locked <= 1'b0;
            cal    <= 1'b0;
            if (hop_pending) begin
              sending <= 1'b0;
              state   <= S_LOAD;
            end
          end

          default:
            state <= S_IDLE;
        endcase
      end
    end
  end

  // Outputs to the analog core

  // The cal step is measured at the code it is scaled from.
  assign damp_use = auto_damp ? damp_cal : damp_reg;
  assign damp     = (state == S_SEARCH || state == S_CHOOSE || state == S_DAMP_CAL ||
                     state == S_LOAD) ? CAL_CODE : damp_use;
  assign band     = state == S_SEARCH ? search_band : band_use;

  // Clock gating
  // Most registers hold still in lock, so each bank is clocked only on the cycles that can
  // change it. Every enable below is true whenever its bank's next value differs from its own.
  logic host_awake;
  logic sequencer_idle;
  logic sequencer_awake;
  logic divider_awake;
  logic first_taken;
  logic value_taken;
  logic gray_awake;

  assign host_awake = write_strobe || hop_taken || lol_set || n_int_reg > n_int_max;

  // The sequencer sleeps while a lock window counts, and wakes for its end and for a hop's word.
  assign sequencer_idle  = (state == S_LOCK_WAIT || state == S_LOCKED) && counting && !count_done &&
                           start && !count_start && !lol_set && !hop_taken && !divide_start && !divide_busy;
  assign sequencer_awake = !sequencer_idle || hop_write || (hop_pending && !hop_ready);
  assign divider_awake   = divide_start || divide_busy;
  assign first_taken     = count_phase == C_SETTLE && count_timer == 14'd0;
  assign value_taken     = count_phase == C_DRAIN && count_timer == 14'd0;
  assign gray_awake      = count_phase == C_SETTLE || count_phase == C_DRAIN;

  mastip_clock_gate host_gate      (.clk(ref_in), .enable(host_awake),      .gated_clk(host_clock));
  mastip_clock_gate sequencer_gate (.clk(ref_in), .enable(sequencer_awake), .gated_clk(sequencer_clock));
  mastip_clock_gate divider_gate   (.clk(ref_in), .enable(divider_awake),   .gated_clk(divider_clock));
  mastip_clock_gate first_gate     (.clk(ref_in), .enable(first_taken),     .gated_clk(first_clock));
  mastip_clock_gate value_gate     (.clk(ref_in), .enable(value_taken),     .gated_clk(value_clock));
  mastip_clock_gate gray_gate      (.clk(ref_in), .enable(gray_awake),      .gated_clk(gray_clock));

endmodule
