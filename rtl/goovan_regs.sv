// APB register block of the PLL controller, with the per-band hop tables.
module goovan_regs (
  input  logic       ref_clk,
  input  logic       reset_n,

  // APB, no wait states
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,

  // CTRL
  output logic       enable,
  output logic [1:0] nsel,
  output logic       auto_relock,
  output logic       manual,
  output logic       track,
  output logic [7:0] gain_acq,
  output logic [7:0] gain_trk,

  // HOP TABLES, read at the present band
  input  logic [3:0] band_now,
  output logic [6:0] hop_up,
  output logic [6:0] hop_dn,

  // FORCED OR MANUAL CODES
  output logic [3:0] band_set,
  output logic [6:0] dac_set,
  output logic       dac_force,
  output logic [3:0] band_set_next,  // values after this edge, for the registered lines
  output logic       band_force_next,
  output logic       dac_force_next,
  output logic [4:0] trim_set,
  output logic       trim_force,
  output logic [4:0] samp_trim_set,
  output logic       samp_trim_force,

  // READ BACK
  input  logic [3:0] band_live,
  input  logic [6:0] dac_now,
  input  logic [4:0] trim_now,
  input  logic [4:0] samp_trim_now,
  input  logic [2:0] state,
  input  logic       lock,
  input  logic       no_band,
  input  logic       loss,         // one-cycle pulse
  input  logic [7:0] last_count
);

  // ADDRESSES
  localparam logic [3:0] CTRL      = 4'h0;
  localparam logic [3:0] GAIN_ACQ  = 4'h1;
  localparam logic [3:0] GAIN_TRK  = 4'h2;
  localparam logic [3:0] HOP_SEL   = 4'h3;
  localparam logic [3:0] HOP_UP    = 4'h4;
  localparam logic [3:0] HOP_DN    = 4'h5;
  localparam logic [3:0] BAND      = 4'h6;
  localparam logic [3:0] DAC       = 4'h7;
  localparam logic [3:0] TRIM      = 4'h8;
  localparam logic [3:0] SAMP_TRIM = 4'h9;
  localparam logic [3:0] STATUS    = 4'hA;
  localparam logic [3:0] COUNT     = 4'hB;

  // HOP RESET VALUES
  // Written by bench/ring/hop_tables.py from the ring bench's band sweeps at
  // every corner, both temperature ends and both wire loads (signoff sim runs
  // of 2026-12-22 on the ring at twice the current): the up value is the
  // largest step in codes plus one and the down value the smallest less one,
  // so that a hop lands the ring slow. Bands 15 up and 0 down do not exist.
  function automatic logic [6:0] hop_up_reset(input int index);
    case (index)
      0: return 7'd67;  1: return 7'd68;  2: return 7'd65;  3: return 7'd64;
      4: return 7'd62;  5: return 7'd59;  6: return 7'd57;  7: return 7'd53;
      8: return 7'd50;  9: return 7'd48;  10: return 7'd45;  11: return 7'd42;
      12: return 7'd39;  13: return 7'd36;  14: return 7'd34;
      default: return 7'd0;
    endcase
  endfunction

  function automatic logic [6:0] hop_dn_reset(input int index);
    case (index)
      1: return 7'd55;  2: return 7'd56;  3: return 7'd54;  4: return 7'd53;
      5: return 7'd52;  6: return 7'd49;  7: return 7'd48;  8: return 7'd45;
      9: return 7'd43;  10: return 7'd41;  11: return 7'd38;  12: return 7'd36;
      13: return 7'd33;  14: return 7'd30;  15: return 7'd28;
      default: return 7'd0;
    endcase
  endfunction

  logic       write;
  logic       band_force;
  logic [3:0] hop_sel;
  logic [6:0] hop_up_table [16];
  logic [6:0] hop_dn_table [16];
  logic       loss_sticky;

  assign write = psel && penable && pwrite;

  // BAND AND DAC WRITES
  logic band_write, dac_write;

  assign band_write      = write && paddr == BAND;
  assign dac_write       = write && paddr == DAC;
  assign band_set_next   = band_write ? pwdata[3:0] : band_set;
  assign band_force_next = band_write ? pwdata[7] : band_force;
  assign dac_force_next  = dac_write ? pwdata[7] : dac_force;

  // REGISTERS
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      enable          <= 1'b0;
      nsel            <= 2'd3;
      auto_relock     <= 1'b1;
      manual          <= 1'b0;
      track           <= 1'b0;
      gain_acq        <= 8'd64;
      gain_trk        <= 8'd1;
      hop_sel         <= 4'd0;
      band_set        <= 4'd8;
      band_force      <= 1'b0;
      dac_set         <= 7'd64;
      dac_force       <= 1'b0;
      trim_set        <= 5'd16;
      trim_force      <= 1'b0;
      samp_trim_set   <= 5'd16;
      samp_trim_force <= 1'b0;
      loss_sticky     <= 1'b0;
      for (int i = 0; i < 16; i++) begin
        hop_up_table[i] <= hop_up_reset(i);
        hop_dn_table[i] <= hop_dn_reset(i);
      end
    end else begin
      band_set   <= band_set_next;
      band_force <= band_force_next;
      dac_force  <= dac_force_next;
      if (dac_write)
        dac_set <= pwdata[6:0];

      if (write)
        case (paddr)
          CTRL: begin
            enable      <= pwdata[0];
            nsel        <= pwdata[2:1];
            auto_relock <= pwdata[3];
            manual      <= pwdata[4];
            track       <= pwdata[5];
          end
          GAIN_ACQ:  gain_acq <= pwdata;
          GAIN_TRK:  gain_trk <= pwdata;
          HOP_SEL:   hop_sel <= pwdata[3:0];
          HOP_UP:    hop_up_table[hop_sel] <= pwdata[6:0];
          HOP_DN:    hop_dn_table[hop_sel] <= pwdata[6:0];
          TRIM:      {trim_force, trim_set} <= {pwdata[7], pwdata[4:0]};
          SAMP_TRIM: {samp_trim_force, samp_trim_set} <= {pwdata[7], pwdata[4:0]};
          default: ;
        endcase

      // a loss in the same cycle as the clearing write wins
      if (loss)
        loss_sticky <= 1'b1;
      else if (write && paddr == STATUS && pwdata[6])
        loss_sticky <= 1'b0;
    end

  assign hop_up = hop_up_table[band_now];
  assign hop_dn = hop_dn_table[band_now];

  // READ
  always_comb
    case (paddr)
      CTRL:      prdata = {2'b00, track, manual, auto_relock, nsel, enable};
      GAIN_ACQ:  prdata = gain_acq;
      GAIN_TRK:  prdata = gain_trk;
      HOP_SEL:   prdata = {4'd0, hop_sel};
      HOP_UP:    prdata = {1'b0, hop_up_table[hop_sel]};
      HOP_DN:    prdata = {1'b0, hop_dn_table[hop_sel]};
      BAND:      prdata = {band_force, 3'd0, band_live};
      DAC:       prdata = {dac_force, dac_now};
      TRIM:      prdata = {trim_force, 2'd0, trim_now};
      SAMP_TRIM: prdata = {samp_trim_force, 2'd0, samp_trim_now};
      STATUS:    prdata = {1'b0, loss_sticky, no_band, lock, 1'b0, state};
      COUNT:     prdata = last_count;
      default:   prdata = 8'd0;
    endcase

endmodule
