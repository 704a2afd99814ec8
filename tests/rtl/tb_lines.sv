// Line testbench of goovan_ctrl: every band and DAC code, forced and running, against the binary codes.
`timescale 1ps/1ps
module tb_lines;

  localparam int         TREF_PS = 3334;
  localparam logic [3:0] CTRL = 4'h0, BAND = 4'h6, DAC = 4'h7;
  localparam logic [2:0] IDLE = 3'd0, BIAS = 3'd1, REACH = 3'd3, ACQUIRE = 3'd4, NO_BAND = 3'd6;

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

  always #(TREF_PS / 2) ref_clk = ~ref_clk;

  // REFERENCE CODES
  // The binary band and code as the registers, the sequencer and the integral
  // path give them, so the lines must match them on every cycle.
  logic [3:0] band_code;
  logic [6:0] dac_code;
  logic       band_forced, dac_forced;

  assign band_forced = dut.regs.band_force;
  assign dac_forced  = dut.dac_force;
  assign band_code   = band_forced ? dut.band_set : dut.band_q;
  assign dac_code    = (dut.state == REACH && !dac_forced) ? dut.reach_code : dut.integ.dac;

  // RING AND DIVIDER
  // Each band is 6 % above the last and the DAC spans 12 %, with 32 divider
  // edges a window at the target band and code 64.
  int  target_band = 8;
  real ratio;
  bit  plant_on = 1'b0;

  always @(leg, seg, bin, target_band)
    ratio = (1.06 ** ($countones(leg) - target_band)) *
            (1.0 + 0.12 * (8.0 * $countones(seg) + bin - 64.0) / 127.0);

  always begin
    wait (plant_on);
    #(TREF_PS / (2.0 * ratio)) div_clk = ~div_clk;
  end

  // LINE CHECK, A QUARTER PERIOD AFTER EACH EDGE
  int checks = 0, changes = 0, mismatches = 0;
  bit seen_band [2][16];
  bit seen_code [2][128];
  logic [32:0] last_lines;

  always @(posedge ref_clk) begin
    #(TREF_PS / 4);
    if (rst_n) begin
      checks++;
      if (leg !== 15'((16'd1 << band_code) - 16'd1) || seg !== 15'((16'd1 << dac_code[6:3]) - 16'd1) ||
          bin !== dac_code[2:0] || dut.band !== band_code || dut.dac !== dac_code ||
          filter_bypass !== (dut.state == IDLE || dut.state == BIAS)) begin
        mismatches++;
        if (mismatches <= 5)
          $display("mismatch at %0t: band %0d code %0d state %0d, leg %b seg %b bin %b filter_bypass %b",
                   $time, band_code, dac_code, dut.state, leg, seg, bin, filter_bypass);
      end
      if ({leg, seg, bin} !== last_lines)
        changes++;
      last_lines = {leg, seg, bin};
      seen_band[band_forced ? 0 : 1][band_code] = 1'b1;
      seen_code[dac_forced ? 0 : 1][dac_code] = 1'b1;
    end
  end

  // APB
  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    {psel, penable, pwrite, paddr, pwdata} = {1'b1, 1'b0, 1'b1, address, data};
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    {psel, penable, pwrite} = 3'b000;
  endtask

  task automatic idle(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  function automatic int count_seen(input int use_index, input int size);
    int total = 0;
    for (int value = 0; value < size; value++)
      total += (size == 16) ? seen_band[use_index][value] : seen_code[use_index][value];
    return total;
  endfunction

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    idle(3);
    if (leg !== 15'h00ff || seg !== 15'h00ff || bin !== 3'd0 || filter_bypass !== 1'b1)
      $display("reset lines wrong: leg %b seg %b bin %b filter_bypass %b", leg, seg, bin, filter_bypass);
    else
      $display("reset lines good");
    rst_n = 1'b1;
    idle(4);
    plant_on = 1'b1;

    // FORCED, SEQUENCER IDLE
    for (int band = 0; band < 16; band++) begin
      apb_write(BAND, 8'h80 | 8'(band));
      idle(1);
    end
    for (int code = 0; code < 128; code++) begin
      apb_write(DAC, 8'h80 | 8'(code));
      idle(1);
    end

    // FORCED THROUGH THE BIAS WAIT AND THE BAND SEARCH
    apb_write(BAND, 8'h85);
    apb_write(DAC, 8'h80 | 8'd17);
    apb_write(CTRL, 8'h0f);
    idle(300);
    apb_write(CTRL, 8'h00);
    apb_write(BAND, 8'h03);
    apb_write(DAC, 8'h00);
    idle(2);

    // RUNNING CODES: MANUAL START AND A RAMP EACH WAY
    samp = 1'b1;
    apb_write(CTRL, 8'h11);
    idle(400);
    samp = 1'b0;
    idle(400);
    apb_write(CTRL, 8'h00);
    apb_write(BAND, 8'h08);
    apb_write(DAC, 8'h40);

    // RUNNING BANDS: A BAND SEARCH FOR EACH TARGET
    for (int target = 0; target < 16; target++) begin
      target_band = target;
      apb_write(CTRL, 8'h0e);
      idle(2);
      apb_write(CTRL, 8'h0f);
      for (int cycle = 0; cycle < 1500 && dut.state != ACQUIRE && dut.state != NO_BAND; cycle++) begin
        @(negedge ref_clk);
        samp = ratio < 1.0;
      end
      $display("target %0d: state %0d band %0d", target, dut.state, band_code);
      repeat (60) begin
        @(negedge ref_clk);
        samp = ratio < 1.0;
      end
    end

    $display("checks %0d", checks);
    $display("changes %0d", changes);
    $display("mismatches %0d", mismatches);
    $display("forced bands %0d codes %0d", count_seen(0, 16), count_seen(0, 128));
    $display("running bands %0d codes %0d", count_seen(1, 16), count_seen(1, 128));
    $display("lines done");
    $finish;
  end

endmodule
