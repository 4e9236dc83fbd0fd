// MASH modulator for ngspice d_cosim

// All inputs share one vector because vlnggen would otherwise list separate
// ports in its own order. d_cosim maps its first input node to din[24] and its
// first output node to dout[8]:
//   din  = {clk, rst_n, frac_en, dither_en, cancel_en, n_int[3:0], frac[15:0]}
//   dout = {ratio[3:0], cancel[4:0]}
module mastip_mash_cosim (
  input  logic [24:0] din,
  output logic [8:0]  dout
);

  logic       loaded;
  logic [3:0] ratio;
  logic [4:0] cancel;

  /* verilator lint_off UNUSEDSIGNAL */
  logic       load_ack;
  /* verilator lint_on UNUSEDSIGNAL */

  // The settings are static in a deck, so one toggle after reset loads them.
  mastip_mash modulator (
    .clk         (din[24]),
    .rst_n       (din[23]),
    .load_toggle (1'b1),
    .frac_en     (din[22]),
    .dither_en   (din[21]),
    .cancel_en   (din[20]),
    .n_int       (din[19:16]),
    .frac        (din[15:0]),
    .load_ack    (load_ack),
    .loaded      (loaded),
    .ratio       (ratio),
    .cancel      (cancel)
  );

  // Present N_INT and no code until the word is loaded
  // In the chip the sequencer keeps the loop in hold until then. A deck closes the loop from the
  // first edge, so the pins show N_INT rather than the register's reset value.
  assign dout = loaded ? {ratio, cancel} : {din[19:16] < 4'd4 ? 4'd4 : din[19:16], 5'd0};

endmodule
