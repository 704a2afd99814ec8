// Integral path: bang-bang accumulator with a first-order delta-sigma into the 7-bit DAC code.
module goovan_integ (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       samp,         // 1 = vp above vmid, ring slow
  input  logic       hold,
  input  logic [6:0] preset_code,
  input  logic [5:0] gain_acq,     // fractional LSBs, 1 to 32
  input  logic [5:0] gain_trk,
  output logic [6:0] dac
);

  localparam logic [6:0]  RESET_CODE = 7'd64;
  localparam logic [11:0] ACC_MAX    = 12'hfff;
  localparam logic [2:0]  SHORT_RUN  = 3'd4;     // longest run that counts as short
  localparam logic [2:0]  RUN_MAX    = 3'd7;

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // STATE
  logic [11:0] acc;               // 7 integer, 5 fractional bits
  logic [4:0]  error;
  logic        samp_last;
  logic [2:0]  run_length;        // equal decisions in a row, 0 until the first one
  logic [1:0]  short_runs;        // sign changes in a row that ended a short run

  // GAIN
  // A slipping loop holds each sign for half a beat period, so a single sign
  // change says nothing about lock. The gain drops only once two sign changes
  // in a row have each ended a run of at most SHORT_RUN decisions.
  logic       tracking;
  logic       sign_change;
  logic       short_end;
  logic       switch_now;
  logic [5:0] gain;

  assign tracking    = short_runs == 2'd2;
  assign sign_change = (run_length != 3'd0) && (samp != samp_last);
  assign short_end   = sign_change && (run_length <= SHORT_RUN);
  assign switch_now  = short_end && (short_runs == 2'd1);

  // The decision that completes the switch already steps by gain_trk, to
  // avoid a full acquisition step back across the lock point.
  assign gain = (tracking || switch_now) ? gain_trk : gain_acq;

  // ACCUMULATE AND SATURATE
  logic signed [13:0] acc_sum;
  logic [11:0]        acc_next;

  always_comb begin
    acc_sum = samp ? $signed({2'b00, acc}) + $signed({8'd0, gain})
                   : $signed({2'b00, acc}) - $signed({8'd0, gain});
    if (acc_sum < 0)
      acc_next = 12'd0;
    else if (acc_sum > $signed({2'b00, ACC_MAX}))
      acc_next = ACC_MAX;
    else
      acc_next = acc_sum[11:0];
  end

  // DELTA-SIGMA ON THE FRACTION
  logic [5:0] error_sum;
  logic [7:0] code_sum;
  logic [6:0] dac_next;

  always_comb begin
    error_sum = {1'b0, error} + {1'b0, acc_next[4:0]};
    code_sum  = {1'b0, acc_next[11:5]} + {7'd0, error_sum[5]};
    dac_next  = code_sum[7] ? 7'd127 : code_sum[6:0];
  end

  // RUN COUNTERS
  logic [2:0] run_length_next;
  logic [1:0] short_runs_next;

  always_comb begin
    if (sign_change)
      run_length_next = 3'd1;
    else if (run_length == RUN_MAX)
      run_length_next = RUN_MAX;
    else
      run_length_next = run_length + 3'd1;

    if (tracking || !sign_change)
      short_runs_next = short_runs;
    else if (short_end)
      short_runs_next = short_runs + 2'd1;
    else
      short_runs_next = 2'd0;
  end

  // REGISTERS
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      acc        <= {RESET_CODE, 5'b10000};
      error      <= 5'd0;
      dac        <= RESET_CODE;
      samp_last  <= 1'b0;
      run_length <= 3'd0;
      short_runs <= 2'd0;
    end else if (hold) begin
      acc        <= {preset_code, 5'b10000};
      error      <= 5'd0;
      dac        <= preset_code;
      samp_last  <= 1'b0;
      run_length <= 3'd0;
      short_runs <= 2'd0;
    end else begin
      acc        <= acc_next;
      error      <= error_sum[4:0];
      dac        <= dac_next;
      samp_last  <= samp;
      run_length <= run_length_next;
      short_runs <= short_runs_next;
    end

endmodule
