// Goovan PLL controller: start-up sequencer, band search, trims, integral path, lock and band tracking.
module goovan_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,

  // APB
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,

  // FROM THE ANALOG
  input  logic       samp,         // 1 = vp above vmid, ring slow
  input  logic       dcc,          // 1 = clk_out duty above 50 %
  input  logic       div_clk,

  // TO THE ANALOG
  output logic [14:0] leg,          // leg k on in every band above k
  output logic [14:0] seg,          // segment k on while the code's upper bits exceed k
  output logic [2:0]  bin,          // the code's lower bits
  output logic [1:0]  nsel,
  output logic [4:0]  trim,
  output logic [4:0]  samp_trim,
  output logic        preset,
  output logic        filter_bypass,
  output logic        lock
);

  // SEQUENCER STATES
  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] REACH   = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] LOCKED  = 3'd5;
  localparam logic [2:0] NO_BAND = 3'd6;

  // TIMING, IN REFERENCE CYCLES
  localparam int         BIAS_WAIT  = 32;    // 107 ns; the ring's bypassed bias filter settles in far less
  localparam int         SETTLE     = 4;     // after a band or DAC change, before a count
  localparam logic [7:0] TARGET     = 8'd32; // divider edges in a short window at lock
  localparam logic [7:0] BALANCE    = 8'd12; // largest excess of high or low decisions in 64
  localparam logic [6:0] TRACK_LOW  = 7'd16;
  localparam logic [6:0] TRACK_HIGH = 7'd112;

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // REGISTERS
  logic       enable, auto_relock, manual, track;
  logic [7:0] gain_acq, gain_trk;
  logic [6:0] hop_up, hop_dn;
  logic [3:0] band_set, band_set_next;
  logic [6:0] dac_set;
  logic [4:0] trim_set, samp_trim_set;
  logic       dac_force, trim_force, samp_trim_force;
  logic       band_force_next, dac_force_next;
  logic [2:0] state;
  logic [3:0] band_q;
  logic [3:0] band;                  // in use, as the leg lines show it
  logic [6:0] dac;                   // in use, as the segment and bin lines show it
  logic       lock_q, loss;
  logic [7:0] measured;

  goovan_regs regs (
    .ref_clk, .reset_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .enable, .nsel, .auto_relock, .manual, .track, .gain_acq, .gain_trk,
    .band_now (band_q), .band_live (band), .hop_up, .hop_dn,
    .band_set, .dac_set, .dac_force, .band_set_next, .band_force_next, .dac_force_next,
    .trim_set, .trim_force,
    .samp_trim_set, .samp_trim_force,
    .dac_now (dac), .trim_now (trim), .samp_trim_now (samp_trim),
    .state, .lock (lock_q), .no_band (state == NO_BAND), .loss, .last_count (measured));

  // DIVIDER EDGES
  logic [7:0] edges;

  goovan_count count (.div_clk, .ref_clk, .rst_n, .edges);

  // WINDOW COUNTS
  // A count waits SETTLE cycles, then counts divider edges and high sampler
  // decisions over 32 or 128 cycles. In continuous mode the next window
  // starts on the edge that ends the last, as acquisition and lock need.
  logic       count_go, count_long, count_continuous;
  logic       count_busy, count_settling, count_done;
  logic       window_long, window_continuous;
  logic [6:0] count_timer;
  logic [7:0] count_start;
  logic [5:0] highs_sum, highs;
  logic       window_end;

  assign window_end = count_busy && !count_settling &&
                      count_timer == (window_long ? 7'd127 : 7'd31);

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      count_busy        <= 1'b0;
      count_settling    <= 1'b0;
      count_done        <= 1'b0;
      window_long       <= 1'b0;
      window_continuous <= 1'b0;
      count_timer       <= 7'd0;
      count_start       <= 8'd0;
      measured          <= 8'd0;
      highs_sum         <= 6'd0;
      highs             <= 6'd0;
    end else begin
      count_done <= 1'b0;
      if (count_go) begin
        count_busy        <= 1'b1;
        count_settling    <= !count_continuous;
        window_long       <= count_long;
        window_continuous <= count_continuous;
        count_timer       <= 7'd0;
        count_start       <= edges;
        highs_sum         <= 6'd0;
      end else if (count_busy) begin
        if (count_settling) begin
          if (count_timer == 7'(SETTLE - 1)) begin
            count_settling <= 1'b0;
            count_timer    <= 7'd0;
            count_start    <= edges;
          end else
            count_timer <= count_timer + 7'd1;
        end else if (window_end) begin
          measured    <= edges - count_start;
          highs       <= highs_sum + 6'(samp);
          count_done  <= 1'b1;
          count_busy  <= window_continuous;
          count_timer <= 7'd0;
          count_start <= edges;
          highs_sum   <= 6'd0;
        end else begin
          count_timer <= count_timer + 7'd1;
          highs_sum   <= highs_sum + 6'(samp);
        end
      end
    end

  logic [7:0] target, error_now;

  assign target    = window_long ? 8'd128 : TARGET;
  assign error_now = (measured > target) ? measured - target : target - measured;

  // TRIMS
  logic samp_sar_start, samp_sar_busy;
  logic duty_sar_start, duty_sar_done;
  logic [4:0] samp_sar_code, duty_sar_code;

  goovan_sar #(.BITS(5), .CYCLES(12), .VOTES(7)) samp_sar (
    .ref_clk, .reset_n, .start (samp_sar_start), .high (samp),
    .code (samp_sar_code), .busy (samp_sar_busy), .done ());

  goovan_sar #(.BITS(5), .CYCLES(48), .VOTES(5)) duty_sar (
    .ref_clk, .reset_n, .start (duty_sar_start), .high (dcc),
    .code (duty_sar_code), .busy (), .done (duty_sar_done));

  // INTEGRAL PATH
  logic              integ_hold, integ_restart;
  logic signed [7:0] integ_hop;
  logic [6:0]        integ_dac_next, level;
  logic              running;

  assign running    = state == ACQUIRE || state == LOCKED;
  assign integ_hold = dac_force || !running;

  goovan_integ integ (
    .ref_clk, .rst_n, .samp,
    .hold        (integ_hold),
    .restart     (integ_restart),
    .hop         (integ_hop),
    .preset_code ((dac_force || state == IDLE) ? dac_set : 7'd64),
    .gain_acq    ((manual && track) ? gain_trk : gain_acq),
    .gain_trk,
    .dac         (),
    .dac_next    (integ_dac_next),
    .level);

  // SEQUENCER
  localparam logic [1:0] SEARCH_START = 2'd0;
  localparam logic [1:0] SEARCH_TRIAL = 2'd1;
  localparam logic [1:0] SEARCH_SIDES = 2'd2;
  localparam logic [1:0] REACH_LOW    = 2'd0;
  localparam logic [1:0] REACH_HIGH   = 2'd1;
  localparam logic [1:0] REACH_LONG   = 2'd2;
  localparam logic [1:0] REACH_TRIM   = 2'd3;

  logic [1:0] phase;
  logic [5:0] timer;
  logic [3:0] trial;               // one-hot, the band bit on trial
  logic [3:0] centre;              // band found by the binary search
  logic       second_side;
  logic [3:0] best_band;
  logic [7:0] best_error;
  logic [6:0] reach_code;
  logic [7:0] low_count;
  logic       moved, recounted, long_low, other_ok;
  logic       ok_prev;
  logic [5:0] highs_prev;
  logic [5:0] track_run;
  logic       preset_q;

  // band search bookkeeping on each finished count
  logic       better;
  logic [3:0] best_so_far;
  logic [3:0] kept;

  assign better      = count_done && error_now < best_error;
  assign best_so_far = better ? band_q : best_band;
  assign kept        = (measured > TARGET) ? band_q & ~trial : band_q;

  // reach check of both ends
  logic low_ok, high_ok, go_down, can_move, long_ok;

  assign low_ok   = low_count < TARGET;
  assign high_ok  = measured > TARGET;
  assign go_down  = !low_ok;
  assign can_move = go_down ? band_q != 4'd0 : band_q != 4'd15;
  // The long recount resolves 0.8 %, so a band 0.5 % inside reach can read
  // exactly 128 and must pass. One up to 0.8 % beyond reach then passes too,
  // and acquisition ends it in NO_BAND when the code stays at the rail.
  assign long_ok  = long_low ? measured <= 8'd128 : measured >= 8'd128;

  // lock test over the last two windows
  logic       count_ok, count_off, count_lost, rail;
  logic [6:0] highs_64;
  logic       balanced;

  assign count_ok   = error_now <= 8'd1;
  assign count_off  = error_now > 8'd1;
  assign count_lost = error_now > 8'd2;
  assign rail       = (band_q == 4'd0 && level == 7'd0) || (band_q == 4'd15 && level == 7'd127);

  // Divider edges beyond the target, summed over the windows that end with an
  // end band's code at its rail. Contiguous windows add up to one long count,
  // so a ring on target keeps the sum within one edge, and one that fits gains
  // at most one edge, in the window that brings the code to the rail when
  // pull-in overshoots. A band short of reach gains steadily.
  logic signed [8:0] excess, rail_sum, rail_update;
  logic              rail_lost;

  assign excess      = (band_q == 4'd0) ? $signed({1'b0, measured}) - 9'sd32
                                        : 9'sd32 - $signed({1'b0, measured});
  assign rail_update = rail ? ((rail_sum < -9'sd64) ? rail_sum : rail_sum + excess) : 9'sd0;
  assign rail_lost   = rail_update >= 9'sd2;
  assign highs_64    = 7'(highs) + 7'(highs_prev);
  assign balanced    = (highs_64 >= 7'(32 - BALANCE)) && (highs_64 <= 7'(32 + BALANCE));

  // band tracking in lock
  logic below, above, hop_down, hop_up_now;

  assign below      = level < TRACK_LOW;
  assign above      = level > TRACK_HIGH;
  assign hop_down   = state == LOCKED && below && track_run == 6'd63 && band_q != 4'd0;
  assign hop_up_now = state == LOCKED && above && track_run == 6'd63 && band_q != 4'd15;
  assign integ_hop  = hop_down ? $signed({1'b0, hop_dn}) :
                      hop_up_now ? -$signed({1'b0, hop_up}) : 8'sd0;

  // NEXT STATE
  // The band and DAC lines register from these values, so the sequencer is
  // written as next-state logic.
  logic [2:0]        state_next;
  logic [1:0]        phase_next;
  logic [5:0]        timer_next;
  logic [3:0]        band_q_next, trial_next, centre_next, best_band_next;
  logic              second_side_next;
  logic [7:0]        best_error_next, low_count_next;
  logic [6:0]        reach_code_next;
  logic              moved_next, recounted_next, long_low_next, other_ok_next, ok_prev_next;
  logic signed [8:0] rail_sum_next;
  logic [5:0]        highs_prev_next, track_run_next;
  logic              preset_q_next, lock_q_next, loss_next;
  logic              count_go_next, count_long_next, count_continuous_next;
  logic              samp_sar_start_next, duty_sar_start_next, integ_restart_next;
  logic              release_loop;

  always_comb begin
    state_next            = state;
    phase_next            = phase;
    timer_next            = timer;
    band_q_next           = band_q;
    trial_next            = trial;
    centre_next           = centre;
    second_side_next      = second_side;
    best_band_next        = count_done ? best_so_far : best_band;
    best_error_next       = better ? error_now : best_error;
    reach_code_next       = reach_code;
    low_count_next        = low_count;
    moved_next            = moved;
    recounted_next        = recounted;
    long_low_next         = long_low;
    other_ok_next         = other_ok;
    ok_prev_next          = ok_prev;
    rail_sum_next         = rail_sum;
    highs_prev_next       = highs_prev;
    track_run_next        = track_run;
    preset_q_next         = preset_q;
    loss_next             = 1'b0;
    count_go_next         = 1'b0;
    count_long_next       = 1'b0;
    count_continuous_next = count_continuous;
    samp_sar_start_next   = 1'b0;
    duty_sar_start_next   = 1'b0;
    integ_restart_next    = 1'b0;
    release_loop          = 1'b0;

    if (!enable) begin
      state_next    = IDLE;
      band_q_next   = band_set;
      preset_q_next = 1'b1;
    end else
      case (state)

        IDLE:
          if (manual)
            release_loop = 1'b1;
          else begin
            state_next = BIAS;
            timer_next = 6'd0;
          end

        BIAS:
          if (timer == 6'(BIAS_WAIT - 1)) begin
            state_next = SEARCH;
            phase_next = SEARCH_START;
          end else
            timer_next = timer + 6'd1;

        // BAND SEARCH: binary over four bits, then both neighbours, with
        // the sampler trimmed meanwhile against the preset node
        SEARCH:
          case (phase)
            SEARCH_START: begin
              band_q_next           = 4'b1000;
              trial_next            = 4'b1000;
              best_error_next       = 8'hff;
              preset_q_next         = 1'b1;
              count_go_next         = 1'b1;
              count_continuous_next = 1'b0;
              samp_sar_start_next   = 1'b1;
              phase_next            = SEARCH_TRIAL;
            end
            SEARCH_TRIAL:
              if (count_done) begin
                count_go_next = 1'b1;
                if (trial[0]) begin
                  centre_next      = kept;
                  band_q_next      = (kept == 4'd0) ? 4'd0 : kept - 4'd1;
                  second_side_next = 1'b0;
                  phase_next       = SEARCH_SIDES;
                end else begin
                  band_q_next = kept | (trial >> 1);
                  trial_next  = trial >> 1;
                end
              end
            default:
              if (count_done) begin
                if (!second_side && centre != 4'd15) begin
                  band_q_next      = centre + 4'd1;
                  second_side_next = 1'b1;
                  count_go_next    = 1'b1;
                end else begin
                  state_next      = REACH;
                  phase_next      = REACH_LOW;
                  band_q_next     = best_so_far;
                  reach_code_next = 7'd0;
                  moved_next      = 1'b0;
                  recounted_next  = 1'b0;
                  count_go_next   = 1'b1;
                end
              end
          endcase

        // REACH CHECK: the kept band at DAC 0 and 127, one band move on a
        // failure, and a 128-cycle recount where an end band has no band
        // to move to
        REACH:
          case (phase)
            REACH_LOW:
              if (count_done) begin
                low_count_next  = measured;
                reach_code_next = 7'd127;
                phase_next      = REACH_HIGH;
                count_go_next   = 1'b1;
              end
            REACH_HIGH:
              if (count_done) begin
                if (low_ok && high_ok)
                  phase_next = REACH_TRIM;
                else if (!moved && can_move) begin
                  band_q_next     = go_down ? band_q - 4'd1 : band_q + 4'd1;
                  moved_next      = 1'b1;
                  reach_code_next = 7'd0;
                  phase_next      = REACH_LOW;
                  count_go_next   = 1'b1;
                end else if (!can_move && !recounted) begin
                  reach_code_next = go_down ? 7'd0 : 7'd127;
                  long_low_next   = go_down;
                  other_ok_next   = go_down ? high_ok : low_ok;
                  recounted_next  = 1'b1;
                  phase_next      = REACH_LONG;
                  count_go_next   = 1'b1;
                  count_long_next = 1'b1;
                end else
                  state_next = NO_BAND;
              end
            REACH_LONG:
              if (count_done) begin
                if (long_ok && other_ok)
                  phase_next = REACH_TRIM;
                else
                  state_next = NO_BAND;
              end
            default:
              if (!samp_sar_busy) begin
                release_loop        = 1'b1;
                duty_sar_start_next = 1'b1;
              end
          endcase

        // ACQUISITION: a count off by more than one returns the gain to
        // GAIN_ACQ; lock on two good counts and balanced decisions
        ACQUIRE:
          if (count_done) begin
            integ_restart_next = count_off;
            ok_prev_next       = count_ok;
            rail_sum_next      = rail_update;
            highs_prev_next    = highs;
            if (rail_lost)
              state_next = NO_BAND;
            else if (count_ok && ok_prev && balanced)
              state_next = LOCKED;
          end

        // LOCK: band tracking, loss of lock and relock
        LOCKED: begin
          if ((below || above) && !(hop_down || hop_up_now) && track_run != 6'd63)
            track_run_next = track_run + 6'd1;
          else if (!(below || above) || hop_down || hop_up_now)
            track_run_next = 6'd0;
          if (hop_down)
            band_q_next = band_q - 4'd1;
          else if (hop_up_now)
            band_q_next = band_q + 4'd1;
          if (hop_down || hop_up_now)
            integ_restart_next = 1'b1;

          if (count_done) begin
            highs_prev_next = highs;
            ok_prev_next    = count_ok;
            rail_sum_next   = rail_update;
            if (count_lost || rail_lost) begin
              loss_next    = 1'b1;
              ok_prev_next = 1'b0;
              if (auto_relock && !manual) begin
                state_next = SEARCH;
                phase_next = SEARCH_START;
              end else
                state_next = ACQUIRE;
            end
          end
        end

        default: ;   // NO_BAND holds the preset until enable is cleared
      endcase

    // release of the preset and the integral path into acquisition
    if (release_loop) begin
      state_next            = ACQUIRE;
      preset_q_next         = 1'b0;
      ok_prev_next          = 1'b0;
      rail_sum_next         = 9'sd0;
      track_run_next        = 6'd0;
      count_go_next         = 1'b1;
      count_continuous_next = 1'b1;
    end

    lock_q_next = enable && state == LOCKED && !(count_done && (count_lost || rail_lost)) &&
                  (duty_sar_done || manual || trim_force);
  end

  // SEQUENCER REGISTERS
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state            <= IDLE;
      phase            <= 2'd0;
      timer            <= 6'd0;
      band_q           <= 4'd8;
      trial            <= 4'd0;
      centre           <= 4'd0;
      second_side      <= 1'b0;
      best_band        <= 4'd0;
      best_error       <= 8'hff;
      reach_code       <= 7'd0;
      low_count        <= 8'd0;
      moved            <= 1'b0;
      recounted        <= 1'b0;
      long_low         <= 1'b0;
      other_ok         <= 1'b0;
      ok_prev          <= 1'b0;
      rail_sum         <= 9'sd0;
      highs_prev       <= 6'd0;
      track_run        <= 6'd0;
      preset_q         <= 1'b1;
      lock_q           <= 1'b0;
      loss             <= 1'b0;
      count_go         <= 1'b0;
      count_long       <= 1'b0;
      count_continuous <= 1'b0;
      samp_sar_start   <= 1'b0;
      duty_sar_start   <= 1'b0;
      integ_restart    <= 1'b0;
    end else begin
      state            <= state_next;
      phase            <= phase_next;
      timer            <= timer_next;
      band_q           <= band_q_next;
      trial            <= trial_next;
      centre           <= centre_next;
      second_side      <= second_side_next;
      best_band        <= best_band_next;
      best_error       <= best_error_next;
      reach_code       <= reach_code_next;
      low_count        <= low_count_next;
      moved            <= moved_next;
      recounted        <= recounted_next;
      long_low         <= long_low_next;
      other_ok         <= other_ok_next;
      ok_prev          <= ok_prev_next;
      rail_sum         <= rail_sum_next;
      highs_prev       <= highs_prev_next;
      track_run        <= track_run_next;
      preset_q         <= preset_q_next;
      lock_q           <= lock_q_next;
      loss             <= loss_next;
      count_go         <= count_go_next;
      count_long       <= count_long_next;
      count_continuous <= count_continuous_next;
      samp_sar_start   <= samp_sar_start_next;
      duty_sar_start   <= duty_sar_start_next;
      integ_restart    <= integ_restart_next;
    end

  // BAND AND DAC LINES
  // The lines are decoded from the codes that this edge loads, so every line
  // switches on the same edge as the binary code and the integral path gains
  // no cycle.
  logic [3:0] band_next;
  logic [6:0] dac_next;

  assign band_next = band_force_next ? band_set_next : band_q_next;
  assign dac_next  = (state_next == REACH && !dac_force_next) ? reach_code_next : integ_dac_next;

  function automatic logic [14:0] thermometer(input logic [3:0] value);
    logic [14:0] lines;
    for (int k = 0; k < 15; k++)
      lines[k] = value > 4'(k);
    return lines;
  endfunction

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      band          <= 4'd8;
      dac           <= 7'd64;
      leg           <= 15'h00ff;
      seg           <= 15'h00ff;
      bin           <= 3'd0;
      filter_bypass <= 1'b1;
    end else begin
      band          <= band_next;
      dac           <= dac_next;
      leg           <= thermometer(band_next);
      seg           <= thermometer(dac_next[6:3]);
      bin           <= dac_next[2:0];
      filter_bypass <= state_next == IDLE || state_next == BIAS;
    end

  // OTHER OUTPUTS
  logic from_registers;

  assign from_registers = state == IDLE || manual;

  assign trim      = (trim_force || from_registers) ? trim_set : duty_sar_code;
  assign samp_trim = (samp_trim_force || from_registers) ? samp_trim_set : samp_sar_code;
  assign preset    = preset_q;
  assign lock      = lock_q;

endmodule
