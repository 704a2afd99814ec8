// Trim SAR against a threshold: the decision is high while the code is above it.
`timescale 1ps/1ps
module tb_sar;

  logic       ref_clk = 1'b0;
  logic       reset_n = 1'b1;
  logic       start = 1'b0;
  logic       high;
  logic [4:0] code;
  logic       busy, done;
  integer     threshold, noise_cycle, cycles;

  goovan_sar #(.BITS(5), .CYCLES(12), .VOTES(7)) dut (.*);

  // A high decision on one cycle in noise_cycle stands for a noisy sampler
  // that the majority vote must ride over.
  integer tick = 0;
  assign high = (code > threshold[4:0]) ^ (noise_cycle > 0 && tick % noise_cycle == 0);

  always #1667 ref_clk = ~ref_clk;
  always @(posedge ref_clk) tick <= tick + 1;

  initial begin
    if (!$value$plusargs("threshold=%d", threshold) || !$value$plusargs("noise=%d", noise_cycle))
      $fatal(1, "threshold and noise are required");
    #1 reset_n = 1'b0;
    #5000 reset_n = 1'b1;
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < 200) begin
      @(negedge ref_clk);
      cycles = cycles + 1;
    end
    $display("sar code %0d done %b busy %b cycles %0d", code, done, busy, cycles);
    $finish;
  end

endmodule
