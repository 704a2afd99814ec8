// Co-simulation wrapper of the PLL controller with one input and one output vector.
module goovan_ctrl_cosim (
  input  logic [19:0] din,        // {div_clk, dcc, samp, pwdata, paddr, pwrite, penable, psel, rst_n, ref_clk}
  output logic [47:0] dout        // {lock, filter_bypass, preset, samp_trim, trim, nsel, bin, seg, leg}
);

  // the decks write the registers and never read them
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] prdata;
  /* verilator lint_on UNUSEDSIGNAL */

  goovan_ctrl ctrl (
    .ref_clk       (din[0]),
    .rst_n         (din[1]),
    .psel          (din[2]),
    .penable       (din[3]),
    .pwrite        (din[4]),
    .paddr         (din[8:5]),
    .pwdata        (din[16:9]),
    .prdata        (prdata),
    .samp          (din[17]),
    .dcc           (din[18]),
    .div_clk       (din[19]),
    .leg           (dout[14:0]),
    .seg           (dout[29:15]),
    .bin           (dout[32:30]),
    .nsel          (dout[34:33]),
    .trim          (dout[39:35]),
    .samp_trim     (dout[44:40]),
    .preset        (dout[45]),
    .filter_bypass (dout[46]),
    .lock          (dout[47])
  );

endmodule
