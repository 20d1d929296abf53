`timescale 1ns/1ps
// ============================================================================
// wardco_ctrl.sv  top of the Wardco logic, ref domain
// ============================================================================
module wardco_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        standby,      // asynchronous; synchronised here
  input  logic        div,
  input  logic        duty_q,
  input  logic [3:0]  state,
  input  logic [31:0] q,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic        en,
  output logic        run,
  output logic        byp,
  output logic        div_rst,
  output logic        div_en,
  output logic        gate_en,
  output logic        lock,
  output logic        ready,
  output logic        lol,
  output logic [3:0]  n,
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic        dith,         // one more fine unit, first-order sigma-delta
  output logic [4:0]  rise,
  output logic [4:0]  fall,
  output logic [3:0]  st,
  output logic [8:0]  status       // {cal_fail, cal_ok, spacing_ok, trimmed, ready, lock, after_step, n_err, lol}
);
  // ---------------------------------------------------------------- registers
  logic [3:0] n_cfg;  logic n_wr, n_err, clr_lol;
  logic [7:0] g_tgt, bias_cyc, frc_fine, warm_fine, warm_kp, dcc_wait, spacing, band_fine;
  logic [2:0] settle; logic [1:0] wshift; logic [3:0] frc_band, warm_band, exit_wait;
  logic       frc_band_en, frc_fine_en, warm_en, dcc_ovr; logic [4:0] dcc_x;
  wardco_regs u_regs (
    .ref_clk, .rst_n, .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
    .n_cfg, .n_wr, .n_err, .clr_lol, .g_tgt, .settle, .wshift, .bias_cyc,
    .frc_band_en, .frc_fine_en, .frc_band, .frc_fine, .warm_en, .warm_band, .warm_fine,
    .warm_kp, .dcc_ovr, .dcc_x, .dcc_wait, .spacing, .exit_wait, .band_fine);

  logic [1:0] sb_sync;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) sb_sync <= '0;
    else        sb_sync <= {sb_sync[0], standby};

  // ---------------------------------------------------------------- TDC and lock detect
  logic [5:0]        code, ones;
  logic signed [6:0] e;
  wardco_tdc_decode u_tdc (.ref_clk, .rst_n, .q, .ones, .code);
  assign e = $signed({1'b0, code}) - 7'sd16;

  logic       ld_active, lol_arm, e_small, e_large;
  logic [5:0] good; logic [2:0] bad;
  wardco_lock_detect u_ld (.ref_clk, .rst_n, .active(ld_active), .arm(lol_arm), .e, .good, .bad,
                           .e_small, .e_large);

  // ---------------------------------------------------------------- search
  logic [9:0]  rises;
  wardco_divcount u_dc (.div, .rst_n, .rises);

  logic [3:0]  s_band; logic [7:0] s_fine; logic s_div_en, s_busy, s_done, rc_done;
  logic signed [11:0] rc_dc; logic [7:0] dc64; logic [8:0] spacing_meas; logic spacing_ok;
  logic [15:0] inv_dc; logic [9:0] kp_pre;
  logic        s_start, s_start_fine, s_recount, s_abort, s_rd; logic [11:0] s_rd_count, s_rd_target;
  logic [3:0]  band_q; logic [7:0] fine_lf, acc_int; logic dith_lf;
  wardco_search u_search (
    .ref_clk, .rst_n, .start(s_start), .recount(s_recount), .abort(s_abort), .n,
    .start_fine(s_start_fine), .fine_band(warm_band), .fine_code(warm_fine),
    .wshift, .settle, .band_fine, .cur_band(band_q), .cur_fine(acc_int), .rises, .state,
    .band_s(s_band), .fine_s(s_fine), .div_en(s_div_en), .busy(s_busy), .done(s_done),
    .rc_done, .rc_dc, .dc64, .inv_dc, .kp_pre, .spacing_meas, .spacing_ok, .rd(s_rd), .rd_count(s_rd_count),
    .rd_target(s_rd_target));

  // ---------------------------------------------------------------- loop filter and cal
  logic c_start, c_abort, c_busy, c_done, c_ok, c_est, c_upset, c_hold; logic [9:0] c_kp, lf_kp; logic [11:0] c_inv;
  logic signed [7:0]  probe, c_probe, s_probe;
  assign probe = c_probe + s_probe;            // CAL's probe, or the band step's dead-beat kick
  wardco_cal u_cal (.ref_clk, .rst_n, .start(c_start), .abort(c_abort), .e, .fine_now(fine_lf), .dith_now(dith_lf),
                    .g_tgt, .acc_int, .kp_acq(lf_kp), .probe(c_probe), .hold(c_hold), .busy(c_busy), .done(c_done), .ok(c_ok),
                    .est(c_est), .upset(c_upset), .kp_cal(c_kp), .inv_g(c_inv));
  logic [1:0]  lf_mode; logic lf_freeze, lf_absorb; logic [3:0] lf_load_fr; logic [9:0] kp_now; logic [7:0] lf_load;
  logic signed [9:0] lf_shift; logic at_lo, at_hi;
  wardco_loop_filter u_lf (
    .ref_clk, .rst_n, .ones, .mode(lf_mode), .freeze(lf_freeze), .slew(1'b1), .kp(lf_kp), .load_val(lf_load), .load_fr(lf_load_fr),
    .shift(lf_shift), .probe, .absorb(lf_absorb), .nudge('0), .fine(fine_lf), .dith(dith_lf), .acc_int, .at_lo, .at_hi, .kp_now);


  // ---------------------------------------------------------------- sequencer
  logic searching, trim_start, trim_run, cal_valid, cal_ok, cal_fail, after_step; logic [9:0] kp_c;
  wardco_seq u_seq (
    .ref_clk, .rst_n, .standby(sb_sync[1]), .n_cfg, .n_wr, .clr_lol, .bias_cyc,
    .exit_wait, .spacing_reg(spacing), .warm_en, .warm_band, .warm_fine, .warm_kp,
    .e, .good, .bad, .e_large, .at_lo, .at_hi, .acc_int, .fine_now(fine_lf), .dith_now(dith_lf),
    .s_busy, .s_done, .s_band, .s_fine, .s_div_en, .rc_done, .rc_dc, .dc64, .spacing_meas,
    .spacing_ok, .inv_dc, .kp_pre, .c_done, .c_ok, .c_est, .c_upset, .c_hold, .c_kp, .c_inv,
    .en, .run, .byp, .div_rst, .div_en, .gate_en, .n_act(n), .band(band_q), .searching,
    .lf_mode, .lf_freeze, .lf_absorb, .lf_probe(s_probe), .lf_kp, .lf_load, .lf_load_fr, .lf_shift, .ld_active, .lol_arm, .s_start, .s_start_fine, .s_recount,
    .s_abort, .c_start, .c_abort, .trim_start, .trim_run, .lock, .lol, .st, .kp_c, .cal_valid,
    .cal_ok, .cal_fail, .after_step);

  // ---------------------------------------------------------------- duty-cycle trim
  logic trimmed;
  wardco_dcc_trim u_dcc (.ref_clk, .rst_n, .duty_q, .start(trim_start), .run(trim_run),
                         .ovr(dcc_ovr), .ovr_x(dcc_x), .wait_cyc(dcc_wait), .rise, .fall, .trimmed);

  // ---------------------------------------------------------------- codes to the DCO
  assign band  = frc_band_en ? frc_band : (searching ? s_band : band_q);
  assign fine  = frc_fine_en ? frc_fine : (searching ? s_fine : fine_lf);
  assign dith  = !frc_fine_en && !searching && dith_lf;
  assign ready = lock & (trimmed | dcc_ovr);
  assign status = {cal_fail, cal_ok, spacing_ok, trimmed | dcc_ovr, ready, lock, after_step, n_err, lol};
endmodule
