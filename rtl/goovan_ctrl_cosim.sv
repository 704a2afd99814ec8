// Co-simulation wrapper of the PLL controller with one input and one output vector.
module goovan_ctrl_cosim (
  input  logic [19:0] din,        // {div_clk, dcc, samp, pwdata, paddr, pwrite, penable, psel, rst_n, ref_clk}
  output logic [29:0] lines,      // {seg, leg}
  output logic [17:0] codes       // {lock, filter_bypass, preset, samp_trim, trim, nsel, bin}
);

  // Two output vectors, because the co-simulation shim shifts an int, so bits
  // of one port above 31 come out wrong. The decks list lines, then codes.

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
    .leg           (lines[14:0]),
    .seg           (lines[29:15]),
    .bin           (codes[2:0]),
    .nsel          (codes[4:3]),
    .trim          (codes[9:5]),
    .samp_trim     (codes[14:10]),
    .preset        (codes[15]),
    .filter_bypass (codes[16]),
    .lock          (codes[17])
  );

endmodule
