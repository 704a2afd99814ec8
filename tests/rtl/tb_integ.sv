// Vector testbench of the integral path, driven and judged from pytest.
`timescale 1ps/1ps
module tb_integ;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       samp = 1'b0;
  logic       hold = 1'b0;
  logic [6:0] preset_code = 7'd0;
  logic [7:0] gain_acq = 8'd64;
  logic [7:0] gain_trk = 8'd1;
  logic       restart = 1'b0;
  logic signed [7:0] hop = 8'sd0;
  logic [6:0] dac;
  logic [6:0] dac_next;
  logic [6:0] level;

  goovan_integ dut (.*);

  integer stimulus, trace, count;
  integer rst_value, hold_value, samp_value, preset_value, acq_value, trk_value, restart_value, hop_value;
  string  stimulus_path, trace_path;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("trace=%s", trace_path))
      $fatal(1, "stimulus and trace paths are required");
    stimulus = $fopen(stimulus_path, "r");
    trace = $fopen(trace_path, "w");
    if (stimulus == 0 || trace == 0)
      $fatal(1, "cannot open %s or %s", stimulus_path, trace_path);

    // POWER-ON RESET, NO CLOCK YET
    #1 rst_n = 1'b0;
    #100 $fdisplay(trace, "reset %b %b %b", dac, dut.acc, dut.error);

    // ONE VECTOR A CYCLE
    while ($fscanf(stimulus, "%d %d %d %d %d %d %d %d\n", rst_value, hold_value, samp_value,
                   preset_value, acq_value, trk_value, restart_value, hop_value) == 8) begin
      rst_n       = rst_value[0];
      hold        = hold_value[0];
      samp        = samp_value[0];
      preset_code = preset_value[6:0];
      gain_acq    = acq_value[7:0];
      gain_trk    = trk_value[7:0];
      restart     = restart_value[0];
      hop         = hop_value[7:0];
      #1566 ref_clk = 1'b1;
      #100 $fdisplay(trace, "cycle %b %b %b", dac, dut.acc, dut.error);
      #1667 ref_clk = 1'b0;
    end

    if (!$feof(stimulus))
      $fatal(1, "unparsed stimulus line");
    $fclose(trace);
    $finish;
  end

endmodule
