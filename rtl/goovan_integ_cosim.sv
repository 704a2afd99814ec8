// Co-simulation wrapper of the integral path with one input and one output vector.
module goovan_integ_cosim (
  input  logic [10:0] din,        // {preset_code, hold, samp, rst_n, ref_clk}
  output logic [6:0]  dout        // dac
);

  // the co-simulated decks read the DAC code alone
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0] level, dac_next;
  /* verilator lint_on UNUSEDSIGNAL */

  goovan_integ integ (
    .ref_clk     (din[0]),
    .rst_n       (din[1]),
    .samp        (din[2]),
    .hold        (din[3]),
    .restart     (1'b0),
    .hop         (8'sd0),
    .preset_code (din[10:4]),
    .gain_acq    (8'd64),
    .gain_trk    (8'd1),
    .dac         (dout),
    .dac_next    (dac_next),
    .level       (level)
  );

endmodule
