// MASH modulator for ngspice d_cosim

// All inputs share one vector because vlnggen would otherwise list separate
// ports in its own order. d_cosim maps its first input node to din[23] and its
// first output node to dout[3]:
//   din = {clk, rst_n, frac_en, dither_en, n_int[3:0], frac[15:0]}
module mastip_mash_cosim (
  input  logic [23:0] din,
  output logic [3:0]  dout
);

  mastip_mash modulator (
    .clk       (din[23]),
    .rst_n     (din[22]),
    .frac_en   (din[21]),
    .dither_en (din[20]),
    .n_int     (din[19:16]),
    .frac      (din[15:0]),
    .ratio     (dout)
  );

endmodule
