// Co-simulation wrapper of the PLL controller with one input and one output vector.
module goovan_ctrl_cosim (
  input  logic [19:0] din,        // {div_clk, dcc, samp, pwdata, paddr, pwrite, penable, psel, rst_n, ref_clk}
  output logic [24:0] dout        // {lock, preset, samp_trim, trim, nsel, dac, band}
);

  // the decks write the registers and never read them
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] prdata;
  /* verilator lint_on UNUSEDSIGNAL */

  goovan_ctrl ctrl (
    .ref_clk   (din[0]),
    .rst_n     (din[1]),
    .psel      (din[2]),
    .penable   (din[3]),
    .pwrite    (din[4]),
    .paddr     (din[8:5]),
    .pwdata    (din[16:9]),
    .prdata    (prdata),
    .samp      (din[17]),
    .dcc       (din[18]),
    .div_clk   (din[19]),
    .band      (dout[3:0]),
    .dac       (dout[10:4]),
    .nsel      (dout[12:11]),
    .trim      (dout[17:13]),
    .samp_trim (dout[22:18]),
    .preset    (dout[23]),
    .lock      (dout[24])
  );

endmodule
