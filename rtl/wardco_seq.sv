`timescale 1ns/1ps
// ============================================================================
// wardco_seq.sv  start-up, standby, relock and band-step sequencer
// ============================================================================
// States (st): 0 RESET, 1 BIAS_WAIT, 2 SEARCH, 3 RESTART, 4 ACQUIRE, 5 CAL, 6 TRACK,
// 7 SB_GATE, 8 STANDBY, 9 EXIT, 10 RECOUNT, 11 N_GATE. Control outputs are registered,
// decoded from the next state, so run and div_rst carry no decode glitches.
module wardco_seq (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              standby,        // synchronised
  // registers
  input  logic [3:0]        n_cfg,
  input  logic              n_wr,
  input  logic              clr_lol,
  input  logic [7:0]        bias_cyc,
  input  logic [3:0]        exit_wait,
  input  logic [7:0]        spacing_reg,
  input  logic              warm_en,
  input  logic [3:0]        warm_band,
  input  logic [7:0]        warm_fine,
  input  logic [7:0]        warm_kp,
  // lock detector
  input  logic signed [6:0] e,
  input  logic [5:0]        good,
  input  logic [2:0]        bad,
  input  logic              e_large,
  // loop filter
  input  logic              at_lo,
  input  logic              at_hi,
  input  logic [7:0]        acc_int,
  input  logic [7:0]        fine_now,       // the loop filter's fine and dith
  input  logic              dith_now,
  // search
  input  logic              s_busy,
  input  logic              s_done,
  input  logic [3:0]        s_band,
  input  logic [7:0]        s_fine,
  input  logic              s_div_en,
  input  logic              rc_done,
  input  logic signed [11:0] rc_dc,
  input  logic [7:0]        dc64,
  input  logic [15:0]       inv_dc,         // fine LSB per count at W = 16, Q.8 (64/dC64)
  input  logic [9:0]        kp_pre,         // ACQUIRE preset from inv_dc (search)
  input  logic [8:0]        spacing_meas,
  input  logic              spacing_ok,
  // cal
  input  logic              c_done,
  input  logic              c_ok,
  input  logic              c_est,          // c_kp and c_inv from CAL's first step only
  input  logic              c_upset,        // a saturated read: measure again
  input  logic              c_hold,         // the word without its proportional term
  input  logic [9:0]        c_kp,
  input  logic [11:0]       c_inv,          // 1/G from CAL, Q.8
  // outputs to the analog leaves
  output logic              en,
  output logic              run,
  output logic              byp,
  output logic              div_rst,
  output logic              div_en,
  output logic              gate_en,
  output logic [3:0]        n_act,
  output logic [3:0]        band,
  output logic              searching,      // fine and band come from the search
  // control of the other blocks
  output logic [1:0]        lf_mode,
  output logic              lf_freeze,
  output logic              lf_absorb,
  output logic signed [7:0] lf_probe,
  output logic [9:0]        lf_kp,
  output logic [7:0]        lf_load,
  output logic [3:0]        lf_load_fr,
  output logic signed [9:0] lf_shift,
  output logic              ld_active,
  output logic              lol_arm,        // loss of lock counts |e| >= 8 from here
  output logic              s_start,
  output logic              s_start_fine,   // the search's fine trials alone (warm start without a Kp)
  output logic              s_recount,
  output logic              s_abort,
  output logic              c_start,
  output logic              c_abort,
  output logic              trim_start,
  output logic              trim_run,
  // status
  output logic              lock,
  output logic              lol,
  output logic [3:0]        st,
  output logic [9:0]        kp_c,           // calibrated Kp (Q2.8)
  output logic              cal_valid,
  output logic              cal_ok,
  output logic              cal_fail,
  output logic              after_step
);
  typedef enum logic [3:0] {
    RESET = 4'd0, BIAS_WAIT = 4'd1, SEARCH = 4'd2, RESTART = 4'd3, ACQUIRE = 4'd4,
    CAL = 4'd5, TRACK = 4'd6, SB_GATE = 4'd7, STANDBY = 4'd8, EXIT = 4'd9,
    RECOUNT = 4'd10, N_GATE = 4'd11
  } st_t;
  localparam logic [1:0] HOLD = 2'd0, RUN = 2'd1, LOAD = 2'd2, STILL = 2'd3;

  st_t        s, nx;
  logic [7:0] timer, timer_n;
  st_t        after_rs, after_rs_n;     // where RESTART goes
  logic [1:0] skip;                     // cycles before e is valid after a restart
  logic       gear_hi, frz, n_pend, trim_pend, div_q;
  logic [3:0] lim_cnt;                  // consecutive cycles of acc at a limit
  logic [9:0] acq_t;                    // ACQUIRE timeout
  logic [3:0] band_n;

  // ------------------------------------------------------------------ restart allowance
  // The first div edge after an aligned restart lands L + t_div late: 39..91 codes on the
  // first leaves. TRACK takes an exit in the x2 gear (g >= 0.24) and the slew moves the phase
  // g*E_SAT codes a read, two reads after it starts, so loss of lock and the saturated-start
  // rule wait ALLOW = 2 + ceil((OFS_MAX - 8)/(g_min*E_SAT)) reads.
  // The present ring starts later, and its start latency is a share of the DCO period: the
  // model puts the first edge at N = 8 136 codes late at tt and about 215 at ff. After an exit
  // or a warm start with a Kp the allowance therefore holds at HOLD_AT reads while the TDC stays
  // saturated, so it ends HOLD_AT reads after the first unsaturated read, for at most
  // ext_reads(N) reads at the x2 gear: enough for OFS_EXIT codes at N = 8, scaled by 8/N. A
  // short offset sees the allowance unchanged.
  localparam int OFS_MAX  = 96;
  localparam int OFS_EXIT = 256;
  localparam int G_MIN_Q8 = 61;                                  // 0.24
  localparam int E_SAT    = 40;
  localparam int ALLOW    = 2 + ((OFS_MAX - 8) * 256 + G_MIN_Q8 * E_SAT - 1) / (G_MIN_Q8 * E_SAT);
  localparam int HOLD_AT  = 4;
  function automatic int ext_reads(input int n);
    int ofs;
    ofs = (OFS_EXIT * 8 + n - 1) / n - OFS_MAX;
    return (ofs * 256 + G_MIN_Q8 * E_SAT - 1) / (G_MIN_Q8 * E_SAT);
  endfunction
  function automatic logic [4:0] ext_for(input logic [3:0] n);
    ext_for = 5'(ext_reads(15));
    for (int k = 8; k < 15; k++)
      if (n == 4'(k)) ext_for = 5'(ext_reads(k));
  endfunction
  logic [3:0] allow;
  logic [4:0] ext;                      // reads the allowance may still hold
  assign lol_arm = allow == 4'd0;
  localparam int LAND_EXTRA = 4;
  logic [2:0] land_t;                  // reads left to land once the allowance is over
  logic       landed;

  // ------------------------------------------------------------------ ACQUIRE helpers
  // Once the phase stands still away from zero, acc takes half of p (absorb) and the
  // integrator waits while the proportional path brings the phase back, instead of
  // integrating e down over many 16-cycle time constants.
  logic signed [6:0] e1, e2;           // e one and two cycles ago
  logic [1:0]        hist;             // valid history (cycles of RUN)
  logic [1:0]        hold_off;         // cycles since an absorb
  logic              absorbed;
  logic [6:0]        mag, d01, d12;
  logic              steady;
  assign mag    = e[6] ? 7'(-e) : 7'(e);
  assign d01    = (e >= e1) ? 7'(e - e1) : 7'(e1 - e);
  assign d12    = (e1 >= e2) ? 7'(e1 - e2) : 7'(e2 - e1);
  assign steady = hist == 2'd2 && hold_off == 2'd0 && d01 <= 7'd1 && d12 <= 7'd1 &&
                  mag >= 7'd3 && mag <= 7'd14;
  logic [9:0] kp_acq_n, kp_hi;

  // CAL entry on a settled frequency: two successive 8-read sums of fine + dith within 8
  // (1 LSB of mean) and |mean e| <= 2 in both windows. A quantised loop never holds a still
  // phase, so none is asked for. CAL starts from acc at the mean of both windows. The phase
  // slope between the windows is bounded only loosely (|e_diff| <= 16), because a bound
  // tight enough for G = 0.3 refused the sigma-delta's slow phase wander near an integer
  // code at G = 2.7. An absorb starts the windows again: its step in acc is in the mean but
  // not yet in the phase (d = 2). Without entry for 64 reads after the allowance, TRACK runs
  // on the best estimate and cal_fail is set.
  logic [2:0]         w_cnt;
  logic               w_valid;
  logic [11:0]        f_acc, f_win, f_sum;
  logic [12:0]        f_two;
  logic signed [9:0]  e_acc, e_sum, e_win, e_diff;
  logic signed [12:0] f_diff;
  logic [6:0]         acq_n;
  logic               settled, w_end;
  assign f_sum   = f_acc + 12'(fine_now) + 12'(dith_now);
  assign e_sum   = e_acc + 10'(e);
  assign f_diff  = $signed({1'b0, f_sum}) - $signed({1'b0, f_win});
  assign e_diff  = e_sum - e_win;
  assign f_two   = 13'(f_sum) + 13'(f_win);
  assign w_end   = w_cnt == 3'd7;
  assign settled = w_end && w_valid && f_diff <= 13'sd8 && f_diff >= -13'sd8 &&
                   e_sum <= 10'sd16 && e_sum >= -10'sd16 && e_win <= 10'sd16 && e_win >= -10'sd16 &&
                   e_diff <= 10'sd16 && e_diff >= -10'sd16;

  // ACQUIRE preset: the search's, from the slope inv_dc it measured. Every entry into ACQUIRE
  // without a calibrated gain follows a search (a warm start without a Kp runs its fine trials)
  assign kp_acq_n = kp_pre;

  // CAL's outcome. A failed CAL leaves TRACK on the best estimate it has: its first step's G
  // (Kp for g_tgt, never below g = 0.12 by that G), else the preset itself, whose g is
  // 0.14..0.28. Neither has an x2 gear: step 1 reads G to about 20 %, and x2 of it could pass
  // g = 0.35. A saturated read (a step in frequency) sends CAL back to ACQUIRE and in again,
  // twice at most; a failed CAL runs once more after a loss of lock.
  localparam logic [1:0] UPSETS = 2'd2;
  logic        est_v, est_now, no_x2, retried;
  logic [9:0]  kp_est, kp_est_now, kp_floor;
  logic [11:0] inv_est, inv_est_now;
  logic [1:0]  upsets;
  assign est_now     = (s == CAL && c_done && c_est) || est_v;
  assign kp_est_now  = (s == CAL && c_done && c_est) ? c_kp : kp_est;
  assign inv_est_now = (s == CAL && c_done && c_est) ? c_inv : inv_est;
  assign kp_floor    = 10'(((17'(inv_est_now) << 5) - 17'(inv_est_now)) >> 8);   // g = 0.121
  assign c_abort     = s == CAL && nx != CAL;
  // 1/G of a Kp taken as it stands: Kp/g with g = 0.16 (256/41 = 6.25 = 25/4)
  function automatic logic [11:0] inv_fb(input logic [9:0] k);
    logic [13:0] x;
    x = ((14'(k) << 4) + (14'(k) << 3) + 14'(k)) >> 2;
    return (x > 14'd4095) ? 12'd4095 : x[11:0];
  endfunction
  assign st       = s;

  logic [11:0] inv_g;                  // 1/G (Q.8): CAL's, or from the fallback Kp for g = 0.16

  // x2 gear, held to g = 0.30 by CAL's own G: at G = 2.7 one Kp LSB is 7 % of g, and G is
  // read to a few per cent
  logic [19:0] kp_cap;
  logic [10:0] kp_x2;
  assign kp_cap   = ((20'(inv_g) << 6) + (20'(inv_g) << 3) + (20'(inv_g) << 2) + 20'(inv_g)) >> 8;
  assign kp_x2    = {kp_c, 1'b0};
  assign kp_hi    = no_x2 ? kp_c
                  : (cal_ok && 20'(kp_x2) > kp_cap) ? 10'(kp_cap) : (kp_x2 > 11'd1023) ? 10'd1023 : kp_x2[9:0];
  logic [8:0]  spc, spc_l;             // spacing: from registers / search, and as measured at steps
  logic        spc_lv;                 // spc_l holds a measured value
  assign spc = spc_lv ? spc_l : (spacing_ok ? spacing_meas : {1'b0, spacing_reg});

  // band step: 1 = hold one cycle (read the phase before), 2 = measure and kick
  logic [1:0]        stp;
  logic              stp_up;           // the step went up (acc -= spacing)
  logic signed [6:0] e_ref;
  logic signed [20:0] ed;              // code error E = dphi/G
  logic signed [7:0]  dph;
  logic signed [7:0]  e_code;
  logic               stp_ok;

  // one multiplier for the band step and the recount: a step's cycles (stp != 0) and the
  // recount's window never overlap, and both use their product on the edge it is formed
  logic signed [7:0]  mul_a;
  logic [13:0]        mul_b;
  logic signed [21:0] mul_p;
  logic signed [7:0]  rc_n;                // T - C, clipped to +-127 counts (+-1300 LSB)
  always_comb begin
    dph    = 8'(e) - 8'(e_ref);
    if (dph == 8'sd1 || dph == -8'sd1) dph = '0;                    // one code is quantisation
    rc_n   = (rc_dc > 12'sd127) ? 8'sd127 : (rc_dc < -12'sd127) ? -8'sd127 : 8'(rc_dc);
    mul_a  = (stp != 2'd0) ? dph : rc_n;
    mul_b  = (stp != 2'd0) ? {2'd0, inv_g} : inv_dc[13:0];
    mul_p  = 22'(mul_a) * $signed({1'b0, mul_b});
  end

  always_comb begin
    ed     = 21'(mul_p);                                          // E = dphi/G, Q.8
    ed     = (ed + 21'sd128) >>> 8;
    if (ed > 21'sd60)  ed = 21'sd60;
    if (ed < -21'sd60) ed = -21'sd60;
    e_code = 8'(ed);
    stp_ok = e_ref < 7'sd15 && e_ref > -7'sd15 && e < 7'sd15 && e > -7'sd15;
  end

  // count correction after a standby exit: d_acc = (T - C)*64/dC64 LSB (W = 16 window)
  logic signed [21:0] rc_prod;
  logic signed [15:0] rc_corr, rc_acc;
  always_comb begin
    rc_prod = (mul_p + 22'sd128) >>> 8;
    rc_corr = (rc_prod > 22'sd511) ? 16'sd511 : (rc_prod < -22'sd511) ? -16'sd511 : 16'(rc_prod);
    rc_acc  = $signed({8'd0, acc_int}) + rc_corr;
  end


  // ------------------------------------------------------------------ next state
  always_comb begin
    nx = s; timer_n = (timer != 0) ? timer - 8'd1 : 8'd0; after_rs_n = after_rs;
    band_n = band;
    s_start = 1'b0; s_start_fine = 1'b0; s_recount = 1'b0; s_abort = 1'b0; c_start = 1'b0; trim_start = 1'b0;
    lf_mode = HOLD; lf_freeze = 1'b0; lf_absorb = 1'b0; lf_probe = '0; lf_load = s_fine; lf_shift = '0;
    lf_load_fr = '0;
    lf_kp = gear_hi ? kp_hi : kp_c;
    ld_active = 1'b0;
    case (s)
      RESET: begin nx = BIAS_WAIT; timer_n = bias_cyc; end
      BIAS_WAIT:
        if (timer == 0) begin
          if (warm_en && warm_kp != 8'd0) begin
            nx = RESTART; after_rs_n = TRACK; timer_n = 8'd2;
            band_n = warm_band; lf_mode = LOAD; lf_load = warm_fine;
          end else if (warm_en) begin                                   // no Kp: slope, then CAL
            nx = SEARCH; s_start_fine = 1'b1; band_n = warm_band;
          end else begin
            nx = SEARCH; s_start = 1'b1;
          end
        end
      SEARCH:
        if (n_wr) begin nx = N_GATE; s_abort = 1'b1; timer_n = 8'd1; end
        else if (s_done) begin
          nx = RESTART; after_rs_n = ACQUIRE; timer_n = 8'd2;
          band_n = s_band; lf_mode = LOAD; lf_load = s_fine;
        end
      RESTART, EXIT: begin
        if (s == EXIT) lf_mode = STILL;
        if (n_wr) begin nx = N_GATE; timer_n = 8'd1; end
        else if (timer == 0) nx = after_rs;
      end
      ACQUIRE: begin
        lf_kp = (cal_valid) ? kp_hi : kp_acq_n;
        if (skip == 0) begin
          lf_mode = RUN; ld_active = 1'b1;
          lf_absorb = steady;
          // the restart's own offset saturates the first reads: no frequency error to integrate
          lf_freeze = (absorbed && mag >= 7'd3 && mag <= 7'd14) || (allow != 0 && mag >= 7'd16);
        end
        if (n_wr) begin nx = N_GATE; timer_n = 8'd1; end
        else if (lim_cnt >= 4'd8 || acq_t == 10'd1023) begin nx = SEARCH; s_start = 1'b1; end
        else if (cal_valid) begin
          if (good >= 6'd6) nx = TRACK;
        end else if (settled) begin
          nx = CAL; c_start = 1'b1;
          lf_mode = LOAD; lf_load = f_two[11:4]; lf_load_fr = f_two[3:0];   // the locked code
          lf_absorb = 1'b0; lf_freeze = 1'b0;
        end else if (acq_n >= 7'd64) nx = TRACK;                             // best estimate
      end
      CAL: begin
        lf_mode = c_hold ? HOLD : RUN;
        lf_kp   = kp_acq_n;
        if (n_wr) begin nx = N_GATE; timer_n = 8'd1; end
        else if (c_done && c_upset && upsets != UPSETS) nx = ACQUIRE;
        else if (c_done) nx = TRACK;
      end
      TRACK: begin
        if (skip == 0) begin lf_mode = RUN; ld_active = 1'b1; end
        // after an exit acc holds the pre-standby code: not integrated while |e| >= 8, nor
        // until the phase first lands in |e| <= 2, because the slew's overshoot wound it
        // 0.1 LSB off at ff, N = 8. A stale code may never land: LAND_EXTRA reads after the
        // allowance the integrator runs anyway (16 made a 2.9-LSB stale relock 2.04 us)
        lf_freeze = frz & (e_large | (!landed && land_t != 0));
        if (stp == 2'd1) lf_mode = HOLD;                              // the cycle that measures
        if (stp == 2'd2 && stp_ok) begin                              // acc += E, kick 2E once
          lf_mode = HOLD; lf_shift = 10'(e_code); lf_probe = 8'(2 * e_code);
        end
        trim_start = ld_active && good >= 6'd32 && !lock && trim_pend;   // first lock at a new N (F8)
        if (n_wr) begin nx = N_GATE; timer_n = 8'd1; end
        else if (standby) begin nx = SB_GATE; timer_n = 8'd1; end
        else if (allow == 0 && bad >= 3'd4) begin
          if (frz) begin nx = RECOUNT; s_recount = 1'b1; end        // case 1
          else if (after_step) begin nx = SEARCH; s_start = 1'b1; end // case 2
          else nx = ACQUIRE;                                          // lol: x2 calibrated, or CAL again
        end else if (lim_cnt >= 4'd8 && stp == 2'd0) begin
          if (at_hi && band != 4'd15) begin                           // case 2: band step
            band_n = band + 4'd1; lf_shift = -$signed({1'b0, spc});
          end else if (at_lo && band != 4'd0) begin
            band_n = band - 4'd1; lf_shift = $signed({1'b0, spc});
          end else begin nx = SEARCH; s_start = 1'b1; end
        end
      end
      SB_GATE:  if (timer == 0) nx = STANDBY;
      STANDBY: begin
        lf_mode = STILL;                                              // residue held
        if (!standby) begin
          if (n_pend) begin nx = SEARCH; s_start = 1'b1; end
          else begin nx = EXIT; after_rs_n = TRACK; timer_n = {4'd0, exit_wait} - 8'd1; end
        end
      end
      RECOUNT:
        if (n_wr) begin nx = N_GATE; s_abort = 1'b1; timer_n = 8'd1; end
        else if (rc_done) begin
          if (rc_acc >= 16'sd8 && rc_acc <= 16'sd247) begin
            lf_shift = 10'(rc_corr);
            nx = RESTART; after_rs_n = ACQUIRE; timer_n = 8'd2;
          end else begin nx = SEARCH; s_start = 1'b1; end
        end
      N_GATE: if (timer == 0) begin nx = SEARCH; s_start = 1'b1; end
      default: nx = RESET;
    endcase
  end

  // ------------------------------------------------------------------ registers
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      s <= RESET; timer <= '0; after_rs <= ACQUIRE; skip <= '0; allow <= '0; ext <= '0;
      land_t <= '0; landed <= 1'b0;
      en <= 1'b0; run <= 1'b0; byp <= 1'b1; div_rst <= 1'b1; gate_en <= 1'b0;
      n_act <= 4'd15; band <= 4'd8; searching <= 1'b0;
      lock <= 1'b0; lol <= 1'b0; kp_c <= '0; cal_valid <= 1'b0; cal_ok <= 1'b0; cal_fail <= 1'b0;
      est_v <= 1'b0; kp_est <= '0; inv_est <= '0; no_x2 <= 1'b0; retried <= 1'b0; upsets <= '0;
      gear_hi <= 1'b1; frz <= 1'b0; n_pend <= 1'b0; trim_pend <= 1'b1; after_step <= 1'b0;
      lim_cnt <= '0; acq_t <= '0; div_q <= 1'b0;
      e1 <= '0; e2 <= '0; hist <= '0; hold_off <= '0; absorbed <= 1'b0;
      stp <= '0; stp_up <= 1'b0; e_ref <= '0; spc_l <= '0; spc_lv <= 1'b0; inv_g <= '0;
      w_cnt <= '0; w_valid <= 1'b0; f_acc <= '0; f_win <= '0; e_acc <= '0; e_win <= '0; acq_n <= '0;
    end else begin
      s <= nx; timer <= timer_n; after_rs <= after_rs_n; band <= band_n;
      e1 <= e; e2 <= e1;
      hist     <= (lf_mode == RUN) ? ((hist == 2'd2) ? hist : hist + 2'd1) : 2'd0;
      hold_off <= lf_absorb ? 2'd3 : (hold_off != 0) ? hold_off - 2'd1 : 2'd0;
      if (s == ACQUIRE && lf_absorb && lf_mode == RUN) absorbed <= 1'b1;
      if (s != ACQUIRE) absorbed <= 1'b0;
      skip <= (skip != 0) ? skip - 2'd1 : 2'd0;
      if (clr_lol) lol <= 1'b0;

      // N: before SEARCH has begun a write only sets N (F6); in standby it waits
      if (s == RESET || s == BIAS_WAIT) n_act <= n_cfg;
      // the divider's state must start below the new N: it is reset while the gate is closed
      if (n_wr && (s == STANDBY || s == SB_GATE)) n_pend <= 1'b1;
      if (s == N_GATE && timer == 0) begin
        n_act <= n_cfg; cal_valid <= 1'b0; trim_pend <= 1'b1; after_step <= 1'b0;
      end
      if (s == STANDBY && !standby && n_pend) begin
        n_act <= n_cfg; n_pend <= 1'b0; cal_valid <= 1'b0; trim_pend <= 1'b1;
      end
      if (nx == SEARCH && s != SEARCH) begin est_v <= 1'b0; retried <= 1'b0; upsets <= '0; end

      // acc at a limit: consecutive cycles while the loop runs
      lim_cnt <= (lf_mode == RUN && (at_lo || at_hi)) ? ((lim_cnt == 4'd15) ? lim_cnt : lim_cnt + 4'd1) : 4'd0;
      if (s == TRACK && nx == TRACK && lf_shift != 0) lim_cnt <= '0;

      acq_t <= (s == ACQUIRE) ? ((acq_t == 10'd1023) ? acq_t : acq_t + 10'd1) : 10'd0;

      // CAL entry windows and the fallback count, after the allowance
      if (s != ACQUIRE) acq_n <= '0;
      else if (!cal_valid && ld_active && allow == 0 && acq_n != 7'd127) acq_n <= acq_n + 7'd1;
      if (s != ACQUIRE || cal_valid || !ld_active || allow != 0 || lf_absorb) begin
        w_cnt <= '0; w_valid <= 1'b0; f_acc <= '0; e_acc <= '0;
      end else begin
        w_cnt <= w_cnt + 3'd1;
        if (w_end) begin
          f_win <= f_sum; e_win <= e_sum; w_valid <= 1'b1; f_acc <= '0; e_acc <= '0;
        end else begin
          f_acc <= f_sum; e_acc <= e_sum;
        end
      end

      // CAL result, or the best estimate
      if (s == CAL && c_done && c_est) begin est_v <= 1'b1; kp_est <= c_kp; inv_est <= c_inv; end
      if (s == CAL && nx == ACQUIRE) upsets <= upsets + 2'd1;
      if ((s == CAL && c_done && nx == TRACK) || (s == ACQUIRE && nx == TRACK && !cal_valid)) begin
        cal_valid <= 1'b1; gear_hi <= 1'b1; upsets <= '0;
        if (s == CAL && c_ok) begin
          cal_ok <= 1'b1; cal_fail <= 1'b0; kp_c <= c_kp; inv_g <= c_inv; no_x2 <= 1'b0;
        end else if (est_now) begin
          cal_ok <= 1'b0; cal_fail <= 1'b1; inv_g <= inv_est_now; no_x2 <= 1'b1;
          kp_c <= (kp_est_now < kp_floor) ? kp_floor : kp_est_now;
        end else begin
          cal_ok <= 1'b0; cal_fail <= 1'b1; kp_c <= kp_acq_n; inv_g <= inv_fb(kp_acq_n); no_x2 <= 1'b1;
        end
      end
      if (s == TRACK && nx == ACQUIRE && cal_fail && !retried) begin
        cal_valid <= 1'b0; retried <= 1'b1;
      end
      if (s == BIAS_WAIT && timer == 0 && warm_en && warm_kp != 8'd0) begin
        cal_valid <= 1'b1; cal_ok <= 1'b0; gear_hi <= 1'b1; frz <= 1'b1; no_x2 <= 1'b0;
        kp_c      <= {2'd0, warm_kp};
        inv_g     <= inv_fb({2'd0, warm_kp});
      end

      // TRACK: gear shift, lock, loss of lock, band steps
      if (s == TRACK && stp == 2'd2) gear_hi <= 1'b1;                 // the x2 gear settles what is left
      if (s == TRACK && ld_active) begin
        if (gear_hi && good >= 6'd16) gear_hi <= 1'b0;
        if (good >= 6'd32 && !lock) begin
          lock <= 1'b1; frz <= 1'b0; after_step <= 1'b0;
          if (trim_pend) trim_pend <= 1'b0;
        end
        if (good >= 6'd32) after_step <= 1'b0;
      end
      if (s == TRACK && nx == TRACK && band_n != band) begin
        after_step <= 1'b1; stp <= 2'd1; stp_up <= band_n > band;
      end else begin
        if (stp == 2'd1) begin stp <= 2'd2; e_ref <= e; end
        if (stp == 2'd2) begin
          stp <= 2'd0;
          if (stp_ok) begin                                           // the spacing, measured
            spc_l  <= stp_up ? spc - 9'(e_code) : spc + 9'(e_code);
            spc_lv <= 1'b1;
          end
        end
      end
      if (s != TRACK) stp <= 2'd0;
      if (nx == SEARCH && s != SEARCH) spc_lv <= 1'b0;
      if (s == TRACK && nx != TRACK) begin
        if (lock && (nx == ACQUIRE || nx == SEARCH)) lol <= 1'b1;
        lock <= 1'b0;
      end
      if (nx == ACQUIRE && s == TRACK) gear_hi <= 1'b1;
      if (nx == EXIT) begin frz <= 1'b1; gear_hi <= 1'b1; end
      if (nx == SEARCH || nx == RESTART && after_rs_n == ACQUIRE) frz <= 1'b0;

      // restarts: e is valid two edges after run rises
      if ((s == RESTART || s == EXIT) && nx != s && nx != N_GATE) skip <= 2'd1;
      if ((s == RESTART || s == EXIT) && nx != s && nx != N_GATE) begin
        allow <= 4'(ALLOW);
        // an exit and a warm start with a Kp hold the allowance while slewing in, at the x2
        // calibrated gear; a search's restart does not, because its preset comes from the
        // measured slope
        ext   <= (s == EXIT || after_rs == TRACK) ? ext_for(n_act) : 5'd0;
      end else if (ld_active && allow != 0) begin
        if (allow == 4'(HOLD_AT) && mag >= 7'd16 && ext != 0) ext <= ext - 5'd1;   // slewing in
        else                                                  allow <= allow - 4'd1;
      end
      if (nx == EXIT) begin land_t <= 3'(LAND_EXTRA); landed <= 1'b0; end
      else if (ld_active && allow == 0 && land_t != 0) land_t <= land_t - 3'd1;
      if (s == TRACK && ld_active && mag <= 7'd2) landed <= 1'b1;

      // registered outputs, decoded from the next state
      searching <= (nx == SEARCH) || (nx == RECOUNT);
      case (nx)
        RESET:     begin en <= 0; run <= 0; byp <= 1; div_rst <= 1; div_q <= 0; end
        BIAS_WAIT: begin en <= 1; run <= 0; byp <= 1; div_rst <= 1; div_q <= 0; end
        SEARCH:    begin en <= 1; run <= 1; byp <= 1; div_rst <= 0; div_q <= 0; end
        RESTART:   begin en <= 1; run <= 0;             div_rst <= 1; div_q <= 1; end
        EXIT:      begin en <= 1; run <= 0; byp <= 0; div_rst <= 1; div_q <= 1; end
        STANDBY:   begin en <= 0; run <= 0; byp <= 0; div_rst <= 1; div_q <= 1; end
        RECOUNT:   begin en <= 1; run <= 1; byp <= 0; div_rst <= 0; div_q <= 0; end
        N_GATE:    begin en <= 1; run <= 1;             div_rst <= 1; div_q <= 1; end
        default:   begin en <= 1; run <= 1; byp <= 0; div_rst <= 0; div_q <= 1; end
      endcase
      gate_en <= (nx == TRACK) && (lock || (s == TRACK && ld_active && good >= 6'd32));
    end

  assign trim_run = lock && s == TRACK;
  // while it counts, the search's own flop drives div_en: its window edges are exact
  assign div_en   = searching ? s_div_en : div_q;
endmodule
