// Integral path: bang-bang accumulator with a first-order delta-sigma into the 7-bit DAC code.
module goovan_integ (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       samp,         // 1 = vp above vmid, ring slow
  input  logic       hold,
  input  logic       restart,      // gain back to gain_acq
  input  logic signed [7:0] hop,   // whole codes added to the accumulator this cycle
  input  logic [6:0] preset_code,
  input  logic [7:0] gain_acq,     // 1/128 LSB, 1 to 128
  input  logic [7:0] gain_trk,     // 1/128 LSB, 1 to 128
  output logic [6:0] dac,
  output logic [6:0] dac_next,     // code that dac takes at the next edge
  output logic [6:0] level         // integer part of the accumulator
);

  localparam logic [6:0]  RESET_CODE = 7'd64;
  localparam logic [6:0]  HALF       = 7'd64;
  localparam logic [13:0] ACC_MAX    = 14'h3fff;

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // STATE
  logic [13:0] acc;               // 7 integer, 7 fractional bits
  logic [6:0]  error;
  logic        samp_last;
  logic        decided;           // a decision was taken since release
  logic [2:0]  shift;             // halvings of gain_acq so far

  // GEAR SHIFT
  // The shift also stops at 7, so a gain_trk of 0 cannot wrap it back to the
  // acquisition gain.
  logic       sign_change;
  logic       floor_reached;
  logic [2:0] shift_next;
  logic [7:0] halved;
  logic [7:0] gain;

  assign sign_change   = decided && (samp != samp_last);
  assign floor_reached = ((gain_acq >> shift) <= gain_trk) || (shift == 3'd7);
  assign shift_next    = restart ? 3'd0 :
                         (sign_change && !floor_reached) ? shift + 3'd1 : shift;
  assign halved        = gain_acq >> shift_next;
  assign gain          = (halved > gain_trk) ? halved : gain_trk;

  // ACCUMULATE AND SATURATE
  logic signed [15:0] acc_sum;
  logic [13:0]        acc_next;

  logic signed [15:0] hop_fraction;

  assign hop_fraction = {hop[7], hop, 7'd0};

  always_comb begin
    acc_sum = samp ? $signed({2'b00, acc}) + $signed({8'd0, gain})
                   : $signed({2'b00, acc}) - $signed({8'd0, gain});
    acc_sum = acc_sum + hop_fraction;
    if (acc_sum < 0)
      acc_next = 14'd0;
    else if (acc_sum > $signed({2'b00, ACC_MAX}))
      acc_next = ACC_MAX;
    else
      acc_next = acc_sum[13:0];
  end

  // DELTA-SIGMA ON THE FRACTION
  logic [7:0] error_sum;
  logic [7:0] code_sum;
  logic [6:0] code_next;

  always_comb begin
    error_sum = {1'b0, error} + {1'b0, acc_next[6:0]};
    code_sum  = {1'b0, acc_next[13:7]} + {7'd0, error_sum[7]};
    code_next = code_sum[7] ? 7'd127 : code_sum[6:0];
  end

  assign dac_next = hold ? preset_code : code_next;

  assign level = acc[13:7];

  // REGISTERS
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      acc        <= {RESET_CODE, HALF};
      error      <= 7'd0;
      dac        <= RESET_CODE;
      samp_last  <= 1'b0;
      decided    <= 1'b0;
      shift      <= 3'd0;
    end else if (hold) begin
      acc        <= {preset_code, HALF};
      error      <= 7'd0;
      dac        <= dac_next;
      samp_last  <= 1'b0;
      decided    <= 1'b0;
      shift      <= 3'd0;
    end else begin
      acc        <= acc_next;
      error      <= error_sum[6:0];
      dac        <= dac_next;
      samp_last  <= samp;
      decided    <= 1'b1;
      shift      <= shift_next;
    end

endmodule
