// Reset test of goovan_ctrl: every output bit and every register read must be known after reset.
`timescale 1ns / 1ps
module tb_reset;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n   = 1'b1;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [3:0]  paddr   = 4'd0;
  logic [7:0]  pwdata  = 8'd0;
  logic        samp    = 1'b0;
  logic        dcc     = 1'b0;
  logic [7:0]  prdata;
  logic [14:0] leg;
  logic [14:0] seg;
  logic [2:0]  bin;
  logic [1:0]  nsel;
  logic [4:0]  trim;
  logic [4:0]  samp_trim;
  logic        preset;
  logic        filter_bypass;
  logic        lock;

  goovan_ctrl dut (.*);

  // CLOCKS
  always #1.667 ref_clk = ~ref_clk;
  always #1.6 div_clk = ~div_clk;

  function automatic int unknown_bits(input logic [31:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // OUTPUT SNAPSHOT
  task automatic snapshot(input string label, inout int total);
    int count;
    count = unknown_bits(32'(leg), 15) + unknown_bits(32'(seg), 15) + unknown_bits(32'(bin), 3) +
            unknown_bits(32'(nsel), 2) + unknown_bits(32'(trim), 5) + unknown_bits(32'(samp_trim), 5) +
            unknown_bits(32'(preset), 1) + unknown_bits(32'(filter_bypass), 1) + unknown_bits(32'(lock), 1);
    if (count != 0)
      $display("# %s: leg %b seg %b bin %b nsel %b trim %b samp_trim %b preset %b filter_bypass %b lock %b",
               label, leg, seg, bin, nsel, trim, samp_trim, preset, filter_bypass, lock);
    total += count;
    for (int address = 0; address < 16; address++) begin
      paddr = 4'(address);
      #0.1;
      count = unknown_bits(32'(prdata), 8);
      if (count != 0)
        $display("# %s: prdata %b at address %0d", label, prdata, address);
      total += count;
    end
    paddr = 4'd0;
  endtask

  int total = 0;

  initial begin
    // the asynchronous resets need an edge after time 0
    #1 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1 snapshot("in reset", total);

    rst_n = 1'b1;
    repeat (6) @(posedge ref_clk);
    #1 snapshot("after release", total);

    $display("unknown_outputs = %0d", total);
    $display("reset test done");
    $finish;
  end

endmodule
