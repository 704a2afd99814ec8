// Divider-edge counter across the clock crossing, with div_clk at a set period and phase.
`timescale 1fs/1fs
module tb_count;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] edges;
  longint     div_period, div_phase;
  integer     windows;
  logic [7:0] start;

  goovan_count dut (.*);

  localparam longint REF_HALF = 1666667;   // fs, 300 MHz

  always #(REF_HALF) ref_clk = ~ref_clk;

  initial begin
    if (!$value$plusargs("period=%d", div_period) || !$value$plusargs("phase=%d", div_phase) ||
        !$value$plusargs("windows=%d", windows))
      $fatal(1, "period, phase and windows are required");
    #(div_phase);
    forever begin
      div_clk = 1'b1;
      #(div_period / 2) div_clk = 1'b0;
      #(div_period - div_period / 2);
    end
  end

  initial begin
    #1 rst_n = 1'b0;
    #(20 * REF_HALF) rst_n = 1'b1;
    repeat (40) @(posedge ref_clk);
    #1 start = edges;
    repeat (windows) begin
      repeat (32) @(posedge ref_clk);
      #1 $display("window %0d", 8'(edges - start));
      start = edges;
    end
    $finish;
  end

endmodule
