`timescale 1ps/1fs
// ============================================================================
// tb_wardco.sv  self-checking bench of wardco_ctrl on a behavioural plant
// ============================================================================
// Plant: DCO f = (F0 + K*(band*S + fine + dith + gap))*(1 + DRIFT), codes reaching the ring
// T_DAC late and the ring starting T_START after run; the divider as the leaf, whose first
// out rise after rst is the (N+1)-th clk rise, so the first div edge after an aligned restart
// lands T_START + T_DIV late; a 32-stage TDC of step TAU reading CODE0 at zero delay; a duty
// detector with a 0.2 us RC. A miss prints "MISS"; the last two lines are failures and checks.
module tb_wardco;
  // ------------------------------------------------------------------ DUT
  logic        ref_clk = 1'b0, rst_n = 1'b0, standby = 1'b0, div = 1'b0, duty_q = 1'b0;
  logic [3:0]  state;
  logic [31:0] q;
  logic        reg_we = 1'b0; logic [3:0] reg_addr = '0; logic [7:0] reg_wdata = '0;
  logic        en, run, byp, div_rst, div_en, gate_en, lock, ready, lol;
  logic [3:0]  n, band, st; logic [7:0] fine; logic [8:0] status; logic [4:0] rise, fall; logic dith;
  logic [3:0]  st_q = '0;
  int          sel = -1;                    // +case=k runs only test k
  int          seed_ofs = 0;                // +seed=k moves every case's noise seed
  initial if (!$value$plusargs("seed=%d", seed_ofs)) seed_ofs = 0;
  initial if (!$value$plusargs("case=%d", sel)) sel = -1;

  wardco_ctrl dut (.ref_clk, .rst_n, .standby, .div, .duty_q, .state, .q, .reg_we, .reg_addr,
                   .reg_wdata, .en, .run, .byp, .div_rst, .div_en, .gate_en, .lock, .ready, .lol,
                   .n, .band, .fine, .dith, .rise, .fall, .st, .status);

  // a second loop filter, driven by the bench alone (unit checks: clamp, limits, gear shift)
  logic [1:0] u_mode = 2'd0; logic u_freeze = 1'b0, u_absorb = 1'b0, u_slew = 1'b0;
  logic signed [6:0] u_e = '0; logic [9:0] u_kp = '0; logic [7:0] u_load = 8'd100;
  logic signed [9:0] u_shift = '0; logic signed [4:0] u_probe = '0; logic signed [17:0] u_nudge = '0;
  logic [7:0] u_fine, u_acc_int; logic u_dith, u_at_lo, u_at_hi; logic [9:0] u_kp_now;
  wardco_loop_filter u_lfu (.ref_clk, .rst_n(1'b1), .ones(6'(u_e + 7'sd16)), .mode(u_mode), .freeze(u_freeze), .slew(u_slew),
                            .kp(u_kp), .load_val(u_load), .load_fr(4'd0), .shift(u_shift), .probe(u_probe),
                            .absorb(u_absorb), .nudge(u_nudge), .fine(u_fine), .dith(u_dith), .acc_int(u_acc_int),
                            .at_lo(u_at_lo), .at_hi(u_at_hi), .kp_now(u_kp_now));

  localparam real TREF = 25000.0;                 // ps
  localparam int  S_RESET = 0, S_BIAS = 1, S_SEARCH = 2, S_RESTART = 3, S_ACQ = 4, S_CAL = 5,
                  S_TRACK = 6, S_SBGATE = 7, S_STANDBY = 8, S_EXIT = 9, S_RECOUNT = 10, S_NGATE = 11;

  // ------------------------------------------------------------------ plant parameters
  real K = 250e3, S = 190.0, F0 = 250e6, TAU = 20.0, DRIFT = 0.0, GAP = 0.0;
  int  GAP_B = 99;                                // bands above GAP_B move by GAP codes
  real T_ST0 = 450.0;                             // the DCO leaf's start latency at tt (0.45..1.1 ns)
  real T_START = 450.0, T_DIV = 313.0;            // ring start latency, divider clk->out at tt (ps)
  real CODE0 = 16.0;                              // the TDC leaf's code at zero delay (16.1 at tt)
  real JIT = 0.3;                                 // ps rms on each DCO half period
  real D0 = 0.47, DSTEP = 0.0038;                 // duty at rise = fall, rise per (rise - fall) LSB
  int  seed = 12345;

  real WOBBLE = 0.0;                              // LSB of a 32-cycle frequency wobble (CAL entry case)
  // gate-line drift of the first DCO: +GATE_AMP of frequency while byp = 1, decaying with
  // GATE_TAU from byp's fall (DRIFT follows it every ref cycle)
  real GATE_AMP = 0.0, GATE_TAU = 5.7e6;          // ps
  real t_gate_fall = -1.0;
  function automatic real fdco(input int b, input int c);
    return (F0 + K * (b * S + c + ((b > GAP_B) ? GAP : 0.0))) * (1.0 + DRIFT) + K * wob_now();
  endfunction
  function automatic real wob_now();
    return (WOBBLE == 0.0) ? 0.0 : WOBBLE * $sin(6.2831853 * $realtime / (32.0 * TREF));
  endfunction
  // fractional fine code (in band b) at which the DCO makes f
  function automatic real code_for(input real f, input int b);
    return (f / (1.0 + DRIFT) - F0) / K - b * S - ((b > GAP_B) ? GAP : 0.0);
  endfunction
  function automatic real fabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction
  function automatic real gauss();
    int g;
    g = $dist_normal(seed, 0, 1000);
    return g / 1000.0;
  endfunction

  // ------------------------------------------------------------------ reference
  real t_ref_rise = 0.0;
  always #(TREF / 2) ref_clk = ~ref_clk;
  always @(posedge ref_clk) t_ref_rise = $realtime;

  // ------------------------------------------------------------------ DCO (codes reach the ring 3 ns late)
  logic [3:0] band_d = 4'd8; logic [7:0] fine_d = 8'd128; logic dith_d = 1'b0;
  real T_DAC = 3000.0;                           // ps from a code change to the ring
  always @(band) band_d <= #(T_DAC) band;
  always @(fine) fine_d <= #(T_DAC) fine;
  always @(dith) dith_d <= #(T_DAC) dith;            // a unit source equal to fine0's, no kick
  logic dco = 1'b0;
  int   dco_rises = 0;
  initial begin
    real t_edge, half;
    forever begin
      wait (run === 1'b1);
      t_edge = $realtime + T_START;
      #(T_START);
      dco = 1'b1; dco_rises++;
      forever begin
        half = 0.5e12 / fdco(band_d, int'(fine_d) + int'(dith_d)) + JIT * gauss();
        t_edge = t_edge + half;
        #(t_edge - $realtime);
        if (!run && !dco) break;
        dco = ~dco;
        if (dco) dco_rises++;
        if (!run && !dco) break;
      end
    end
  end

  // ------------------------------------------------------------------ divider
  int   dstate = 0;
  int   inc_count = 0;                           // divider increments (DCO cycles counted)
  logic en_l = 1'b0;
  always_latch if (!dco) en_l = div_en;          // the gate's latch: transparent while clk is low
  logic rst_q = 1'b1;                            // rst retimed on one clk flop: the first rise is spent
  always @(posedge dco or posedge div_rst) begin
    if (div_rst) rst_q <= 1'b1;
    else         rst_q <= 1'b0;
  end
  always @(posedge dco or posedge div_rst) begin
    if (div_rst || rst_q) begin
      dstate = 0; div <= #(T_DIV) 1'b0;
    end else if (en_l) begin
      inc_count++;
      if (dstate >= int'(n) - 1) begin dstate = 0; div <= #(T_DIV) 1'b1; end
      else begin
        dstate++;
        if (dstate == int'(n) / 2) div <= #(T_DIV) 1'b0;
      end
    end
  end
  assign state = 4'(dstate);

  // ------------------------------------------------------------------ TDC
  logic [31:0] q_plant = '0, q_force = '0;
  logic        q_force_en = 1'b0;
  int          tdc_code = 16;
  always @(posedge div) begin
    real dt, d2;
    dt = $realtime - t_ref_rise;
    // the leaf: code = clamp(floor(dt/TAU + CODE0), 0, 32), dt = t_div - t_ref; a div edge
    // in ref's low half is early (dt - TREF before the next ref rise)
    if (dt < TREF / 2) d2 = dt / TAU + CODE0;
    else               d2 = (dt - TREF) / TAU + CODE0;
    tdc_code = (d2 >= 32.0) ? 32 : (d2 <= 0.0) ? 0 : int'($floor(d2));
    q_plant <= #50 (tdc_code >= 32) ? 32'hFFFF_FFFF : ((32'd1 << tdc_code) - 32'd1);
  end
  assign q = q_force_en ? q_force : q_plant;

  // ------------------------------------------------------------------ duty detector (RC 0.2 us)
  logic [4:0] rise_d = 5'd16, fall_d = 5'd15;
  always @(rise) rise_d <= #200000 rise;
  always @(fall) fall_d <= #200000 fall;
  // the dcc leaf's sense and step (dcc_leaf at tt, 600 MHz: 0.38 % a code, up with rise)
  function automatic real duty_at(input int r, input int f);
    return D0 + (r - f) * DSTEP;
  endfunction
  function automatic real duty_now();
    return duty_at(rise_d, fall_d);
  endfunction
  always @(posedge div) duty_q <= (duty_now() > 0.5);

  always @(posedge ref_clk) if (GATE_AMP != 0.0) begin
    if (byp) t_gate_fall = -1.0;
    else if (t_gate_fall < 0.0) t_gate_fall = $realtime;
    DRIFT = (t_gate_fall < 0.0) ? GATE_AMP : GATE_AMP * $exp(-($realtime - t_gate_fall) / GATE_TAU);
  end

  // ------------------------------------------------------------------ bookkeeping
  int checks = 0, failures = 0;
  string tname = "";
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin failures++; $display("MISS  [%s] %s", tname, what); end
    else           $display("ok    [%s] %s", tname, what);
  endtask

  // always-on monitors (each counts as one check per test, at test end)
  int mon_run_without_en = 0, mon_fine_gate = 0, mon_gate_unlocked = 0, mon_acc_range = 0;
  int mon_count_bad = 0, mon_count_n = 0, mon_count_far = 0, mon_byp_bad = 0, mon_byp_fall = 0;
  int mon_word_async = 0;
  real t_byp_fall = -1.0;
  // G13: fine and dith change together on ref's rise, never between
  always @(fine or dith) if (rst_n && $realtime != t_ref_rise) mon_word_async++;
  logic byp_q = 1'b1, run_q = 1'b0;
  always @(posedge ref_clk) if (rst_n) begin
    #1;
    // G17: byp falls only with run's rise at an aligned restart, and is 1 through every search
    if (byp_q && !byp) begin
      mon_byp_fall++;
      if (!(run && !run_q)) mon_byp_bad++;
      if (t_byp_fall < 0.0) t_byp_fall = ($realtime - 1.0 - t_rst) * 1e-6;
    end
    if (int'(st) == S_SEARCH && !byp) mon_byp_bad++;
    byp_q = byp; run_q = run;
  end
  always @(posedge ref_clk) if (rst_n) begin
    if (run && !en) mon_run_without_en++;
    if (gate_en && !lock) mon_gate_unlocked++;
    if (dut.u_lf.acc < (22'sd8 <<< 12) || dut.u_lf.acc > (22'sd247 <<< 12)) mon_acc_range++;
  end
  // F3: the logic's count of every window against the DCO cycles the divider really counted
  int inc_open = 0;
  always @(posedge div_en) inc_open = inc_count;
  always @(posedge ref_clk) if (rst_n && dut.u_search.ph == 2'd3) begin   // READ: count formed now
    int c_true, bb, ff, nn, tg;
    real c_ideal;
    c_true = inc_count - inc_open;
    mon_count_n++;
    #1;
    if (trace) $display("  %8.3f us  window: band %0d fine %0d count %0d target %0d (divider %0d, ideal %.1f) dc64 %0d",
                        ($realtime - t_rst) * 1e-6, band_d, fine_d, dut.u_search.rd_count,
                        dut.u_search.rd_target, c_true,
                        fdco(bb, ff) * TREF * 1e-12 * (tg / nn), dut.u_search.dc64);
    if (int'(dut.u_search.rd_count) != c_true) begin
      mon_count_bad++;
      $display("      count %0d, divider counted %0d", dut.u_search.rd_count, c_true);
    end
    bb = band_d; ff = fine_d; nn = n; tg = dut.u_search.rd_target;
    c_ideal = fdco(bb, ff) * TREF * 1e-12 * (tg / nn);
    if (fabs(c_ideal - c_true) > 1.5) mon_count_far++;
  end

  // +trace prints every state change and, with +trace_e, every cycle's e
  bit trace = 1'b0, trace_e = 1'b0;
  initial begin trace = $test$plusargs("trace"); trace_e = $test$plusargs("trace_e"); end
  always @(posedge ref_clk) if (trace && dut.u_seq.stp != 0)
    $display("  %8.3f us  step %0d: e %0d e_ref %0d dph %0d inv_g %0d E %0d kp_c %0d", ($realtime - t_rst) * 1e-6,
             dut.u_seq.stp, dut.e, dut.u_seq.e_ref, dut.u_seq.dph, dut.u_seq.inv_g, dut.u_seq.e_code, dut.kp_c);
  always @(lock) if (trace) $display("  %8.3f us  lock = %0d (st %0d, lol %0d)", ($realtime - t_rst) * 1e-6, lock, st, lol);
  always @(posedge ref_clk) if (trace && rst_n) begin
    if (st != st_q) $display("  %8.3f us  st %0d -> %0d  band %0d fine %0d acc %.2f e %0d kp %0d",
                             ($realtime - t_rst) * 1e-6, st_q, st, band, fine, dut.u_lf.acc / 4096.0,
                             dut.e, dut.u_lf.kp_now);
    else if (trace_e && (st == 4'd4 || st == 4'd5 || st == 4'd6))
      $display("  %8.3f us  st %0d fine %0d acc %.2f e %0d probe %0d good %0d", ($realtime - t_rst) * 1e-6,
               st, fine, dut.u_lf.acc / 4096.0, dut.e, dut.probe, dut.good);
  end

  // ------------------------------------------------------------------ helpers
  real t_rst = 0.0;
  task automatic clear_monitors();
    mon_run_without_en = 0; mon_gate_unlocked = 0; mon_acc_range = 0;
    mon_count_bad = 0; mon_count_n = 0; mon_count_far = 0; mon_byp_bad = 0; mon_byp_fall = 0;
    mon_word_async = 0; t_byp_fall = -1.0;
  endtask
  task automatic monitors_check();
    check(mon_run_without_en == 0, "run = 1 only with en = 1");
    check(mon_gate_unlocked == 0, "gate open only while locked (F7)");
    check(mon_acc_range == 0, "acc held in 8..247 (case 3)");
    check(mon_byp_bad == 0, $sformatf("byp 1 through SEARCH, falling only with run at a restart (%0d falls, G17)", mon_byp_fall));
    check(mon_word_async == 0, "fine and dith change only on ref's rise (G13)");
    if (mon_count_n > 0) begin
      check(mon_count_bad == 0, $sformatf("every window count equals the DCO cycles counted (%0d windows, F3)", mon_count_n));
      check(mon_count_far == 0, "every window count within 1.5 of f*W*Tref");
    end
  endtask
  task automatic cycles(input int k);
    repeat (k) @(posedge ref_clk);
  endtask
  task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk); reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge ref_clk); reg_we = 1'b0;
  endtask
  task automatic do_reset();
    int h;
    h = 17;
    foreach (tname[i]) h = h * 31 + int'(tname[i]);
    seed = h + seed_ofs;                            // each case has its own fixed seed
    rst_n = 1'b0; standby = 1'b0; q_force_en = 1'b0;
    #100000;
    @(negedge ref_clk); rst_n = 1'b1; t_rst = $realtime;
    clear_monitors();
  endtask
  // waits up to `us` microseconds for lock; returns the time from t0 in us, or -1
  task automatic wait_lock(input real us, input real t0, output real t_us);
    int k;
    t_us = -1.0;
    for (k = 0; k < int'(us * 40.0); k++) begin
      @(posedge ref_clk);
      if (lock) begin t_us = ($realtime - t0) * 1e-6; break; end
    end
  endtask
  task automatic wait_st(input int s, input int max_cycles, output bit seen);
    seen = 1'b0;
    for (int k = 0; k < max_cycles; k++) begin
      @(posedge ref_clk);
      if (int'(st) == s) begin seen = 1'b1; break; end
    end
  endtask
  // the loop gain of a Kp (Q2.8) on this plant at this N
  function automatic real g_of(input int kpq);
    real f;
    int  nn;
    nn = int'(n);
    f = 40e6 * nn;
    return (kpq / 256.0) * K * 25e-9 / (f * TAU * 1e-12);
  endfunction
  // the plant's frequency at the present band and acc, against the target
  function automatic real ferr_lsb();
    real a, ft, fb;
    int  b, nn;
    a  = dut.u_lf.acc / 4096.0;
    b  = int'(band);
    nn = int'(n);
    ft = 40e6 * nn;
    fb = fdco(b, 0);
    return (fb + K * (1.0 + DRIFT) * a - ft) / (K * (1.0 + DRIFT));
  endfunction

  // search length in ref cycles (SEARCH state) and state history
  int search_cycles = 0, searches = 0, band_trials = 0;
  bit seen[16];
  always @(posedge ref_clk) if (rst_n) begin
    if (int'(st) == S_SEARCH) search_cycles++;
    if (dut.u_search.ph == 2'd3 && int'(dut.u_search.kind) == 0) band_trials++;   // a band window read
    seen[st] = 1'b1;
  end
  always @(posedge ref_clk) begin
    if (int'(st) == S_SEARCH && int'(st_q) != S_SEARCH) searches++;
    st_q <= st;
  end
  task automatic clear_seen();
    foreach (seen[i]) seen[i] = 1'b0;
    search_cycles = 0; searches = 0; band_trials = 0;
  endtask

  // ------------------------------------------------------------------ test: lock from reset
  real lock_us_n8 = 0.0, lock_us_n15 = 0.0;
  int  search_len_n8 = 0, search_len_n15 = 0;
  task automatic lock_from_reset(input string name, input int nn, input real k, input real s,
                                 input real f0, input real tau, output real t_us);
    real g_cal, g_acq, g_hi, de;
    int  kp_acq_n;
    tname = name;
    K = k; S = s; F0 = f0; TAU = tau; DRIFT = 0.0; GAP = 0.0; GAP_B = 99;
    clear_seen();
    do_reset();
    if (nn != 15) reg_write(4'd0, 8'(nn));       // during BIAS_WAIT: only sets N (F6)
    wait_lock(12.0, t_rst, t_us);
    check(t_us > 0.0 && t_us <= 8.0, $sformatf("lock from reset at N = %0d in %.2f us (<= 8)", nn, t_us));
    check(searches == 1, $sformatf("one search (%0d), %0d ref cycles", searches, search_cycles));
    check(int'(n) == nn, $sformatf("N = %0d", n));
    check(fabs(ferr_lsb()) < 1.0, $sformatf("frequency at lock within 1 LSB (%.2f LSB)", ferr_lsb()));
    de = code_for(40e6 * nn, band);
    check(de >= 8.0 && de <= 247.0, $sformatf("target inside the band's 8..247 (band %0d, fine %.1f)", band, de));
    g_cal = g_of(dut.kp_c);
    check(g_cal >= 0.12 && g_cal <= 0.20, $sformatf("CAL: g = %.3f (0.16 +-25 %%, F2; cal_ok %0d)", g_cal, dut.cal_ok));
    kp_acq_n = int'(dut.u_seq.kp_acq_n);
    g_acq = g_of(kp_acq_n); g_hi = g_of(int'(dut.u_seq.kp_hi));
    check(g_acq <= 0.35 && g_hi <= 0.35, $sformatf("no gear above g = 0.35 (acquire %.3f, x2 %.3f) (F1)", g_acq, g_hi));
    check(gate_en, "gate open at lock");
    check(t_byp_fall >= 3.0, $sformatf("byp falls %.2f us after reset, at the restart after SEARCH (>= 3, G17)", t_byp_fall));
    wait_ready: for (int i = 0; i < 400; i++) begin @(posedge ref_clk); if (ready) break; end
    check(ready && status[5], "ready = lock and trimmed");
    check(fabs(duty_at(rise, fall) - 0.5) <= 0.004,
          $sformatf("duty after trim %.2f %% (raw %.1f %%, rise %0d)", 100 * duty_at(rise, fall), 100 * D0, rise));
    cycles(100);
    check(lock && !lol, "still locked 100 cycles later, no lol");
    monitors_check();
  endtask


  // ------------------------------------------------------------------ test: loop filter unit
  task automatic lf_unit();
    int f0, f1, a0;
    tname = "loop filter";
    @(posedge ref_clk); #2000; u_mode = 2'd2; u_load = 8'd100;           // LOAD 100
    @(posedge ref_clk); #2000; u_mode = 2'd1; u_kp = 10'd256; u_e = 7'sd16;  // Kp = 1.0, e = 16
    @(posedge ref_clk); #1;
    check(u_fine == 8'd117, $sformatf("fine = acc + Ki e + Kp e: 100 + 1 + 16 = 117 (%0d)", u_fine));
    @(posedge ref_clk); #2000; u_kp = 10'd1023;                           // Kp 4: Kp*16 = 64 -> clamp 32
    @(posedge ref_clk); #1;                                        // first edge: gear shift, code-continuous
    @(posedge ref_clk); #1;
    check(int'(u_fine) - int'(u_acc_int) inside {[31:33]}, $sformatf("proportional clamped at +32 LSB (fine %0d, acc %0d)", u_fine, u_acc_int));
    repeat (80) @(posedge ref_clk); #1;
    check(u_at_hi && u_acc_int == 8'd247, $sformatf("acc held at 247 (%0d)", u_acc_int));
    check(u_fine == 8'd255 && u_dith, $sformatf("x above the range: fine 255 with dith, 256 units (%0d, %0d)", u_fine, u_dith));
    @(posedge ref_clk); #2000; u_e = -7'sd16;
    repeat (90) @(posedge ref_clk); #1;
    check(u_at_lo && u_acc_int == 8'd8, $sformatf("acc held at 8 (%0d)", u_acc_int));
    check(u_fine == 8'd0 && !u_dith, $sformatf("fine saturates at 0, dith off (%0d, %0d)", u_fine, u_dith));
    // Ki = Kp/16 exactly: Kp = 1.0, e = 4 for 16 cycles moves acc by 4
    @(posedge ref_clk); #2000; u_mode = 2'd2; u_load = 8'd100;
    @(posedge ref_clk); #2000; u_mode = 2'd1; u_kp = 10'd256; u_e = 7'sd4;
    repeat (16) @(posedge ref_clk); #1;
    check(dut_acc_u() == 104.0, $sformatf("Ki = Kp/16: 16 cycles of e = 4 at Kp = 1 move acc by 4 (%.3f)", dut_acc_u() - 100.0));
    // gear shift while running: Kp 200 -> 100 at e = 12 keeps fine (uncompensated: -4.7 LSB)
    @(posedge ref_clk); #2000; u_kp = 10'd200; u_e = 7'sd12;
    repeat (3) @(posedge ref_clk); #1; f0 = int'(u_fine) + int'(u_dith);
    @(posedge ref_clk); #2000; u_kp = 10'd100;
    @(posedge ref_clk); #1; f1 = int'(u_fine) + int'(u_dith);
    check(f1 - f0 >= -1 && f1 - f0 <= 2, $sformatf("gear shift Kp 200 -> 100 at e = 12 is code-continuous within the dither's unit (fine + dith %0d -> %0d) (F1)", f0, f1));
    // HOLD: sigma-delta, the mean of fine is acc
    @(posedge ref_clk); #2000; u_mode = 2'd2; u_load = 8'd100; u_e = '0;
    @(posedge ref_clk); #2000; u_mode = 2'd0; u_nudge = 18'sd1024;                     // acc = 100.25
    @(posedge ref_clk); #2000; u_nudge = '0;
    a0 = 0;
    repeat (16) begin @(posedge ref_clk); #1; a0 += int'(u_fine) + int'(u_dith); end
    check(a0 == 1604, $sformatf("HOLD: 16 words fine + dith of acc 100.25 sum to 1604 (%0d)", a0));
    begin
      int units0, sd0, moved;
      @(posedge ref_clk); #2000; u_mode = 2'd3;                                      // STILL (standby)
      @(posedge ref_clk); #1; units0 = int'(u_fine) * 2 + int'(u_dith); sd0 = int'(u_lfu.sd);
      moved = 0;
      repeat (16) begin @(posedge ref_clk); #1; if (int'(u_fine) * 2 + int'(u_dith) != units0 || int'(u_lfu.sd) != sd0) moved++; end
      check(moved == 0, $sformatf("STILL holds fine, dith and the residue (%0d cycles moved)", moved));
      @(posedge ref_clk); #2000; u_mode = 2'd0;
      a0 = 0;
      repeat (16) begin @(posedge ref_clk); #1; a0 += int'(u_fine) + int'(u_dith); end
      check(a0 == 1604, $sformatf("HOLD after STILL resumes the sequence: 1604 (%0d)", a0));
    end
    // saturation slew: Kp = 0.5 at code 32 kicks 0.5*40 = 20 LSB, not 8; acc takes Ki*16
    @(posedge ref_clk); #2000; u_mode = 2'd2; u_load = 8'd100; u_e = '0;
    @(posedge ref_clk); #2000; u_mode = 2'd1; u_kp = 10'd128; u_e = 7'sd16; u_slew = 1'b1;
    @(posedge ref_clk); #1;
    @(posedge ref_clk); #1;
    check(u_fine - dut_acc_u() >= 19.5 && u_fine - dut_acc_u() <= 20.5 && dut_acc_u() == 101.0,
          $sformatf("slew: code 32 at Kp 0.5 gives fine = acc + 20, acc + Ki*16 a cycle (%0d, %.3f)", u_fine, dut_acc_u()));
    @(posedge ref_clk); #2000; u_kp = 10'd1023; u_e = -7'sd16;
    @(posedge ref_clk); #1;
    @(posedge ref_clk); #1;
    check(int'(u_fine) - int'(u_acc_int) inside {[-33:-31]}, $sformatf("slew kick still clamped at -32 LSB (fine %0d, acc %0d)", u_fine, u_acc_int));
    @(posedge ref_clk); #2000; u_mode = 2'd2; u_load = 8'd100; u_kp = 10'd128;
    @(posedge ref_clk); #2000; u_mode = 2'd1; u_e = 7'sd16;
    repeat (4) @(posedge ref_clk); #1;
    check(dut_acc_u() >= 101.4 && dut_acc_u() <= 102.1, $sformatf("the integrator takes e = 16, not 40, while saturated (acc %.3f)", dut_acc_u()));
    @(posedge ref_clk); #2000; u_e = 7'sd12;
    @(posedge ref_clk); #1; @(posedge ref_clk); #1;
    check(int'(u_fine) - int'(u_acc_int) inside {[5:7]}, $sformatf("an unsaturated code keeps Kp*e (e = 12: %0d LSB)", int'(u_fine) - int'(u_acc_int)));
    u_slew = 1'b0; u_mode = 2'd0; u_e = '0;
  endtask
  function automatic real dut_acc_u();
    return u_lfu.acc / 4096.0;
  endfunction

  // ------------------------------------------------------------------ test: registers (F6)
  task automatic registers();
    real t_us;
    tname = "registers";
    K = 250e3; S = 190.0; F0 = 250e6; TAU = 20.0; DRIFT = 0.0; GAP = 0.0; GAP_B = 99;
    clear_seen();
    do_reset();
    // BIAS_WAIT is 8 cycles: the refusal before, the N write inside it, the rest after
    reg_write(4'd0, 8'd7);
    check(n == 4'd15 && status[1], $sformatf("N = 7 refused, n_err set (n %0d, status %b)", n, status));
    reg_write(4'd0, 8'd9);
    cycles(1); #1000;
    check(n == 4'd9 && int'(st) == S_BIAS, $sformatf("N = 9 in BIAS_WAIT only sets N (n %0d, st %0d)", n, st));
    check(status[1], "n_err stays set (sticky) after a good write");
    reg_write(4'd14, 8'h02);
    check(!status[1], "n_err cleared by status write");
    reg_write(4'd0, 8'd16);
    check(n == 4'd9 && status[1], "N = 16 refused, flagged");
    reg_write(4'd14, 8'h02);
    reg_write(4'd0, 8'd0);
    check(n == 4'd9 && status[1], "N = 0 refused, flagged");
    reg_write(4'd14, 8'h02);
    reg_write(4'd0, 8'd255);
    check(n == 4'd9 && status[1], "N = 255 refused, flagged");
    wait_lock(12.0, t_rst, t_us);
    check(t_us > 0.0 && searches == 1, $sformatf("locks at N = 9 after one search (%0d) in %.2f us", searches, t_us));
    check(fabs(ferr_lsb()) < 1.0, $sformatf("at 360 MHz (%.2f LSB)", ferr_lsb()));
    reg_write(4'd0, 8'd20);
    check(n == 4'd9 && lock && int'(st) == S_TRACK, "N = 20 refused while locked: nothing moves");
    monitors_check();
  endtask

  // ------------------------------------------------------------------ test: N write while running (case 4, F6)
  task automatic n_write();
    real t_us, t0;
    int  e_gate, e_n, e_band, e_run, k;
    logic [3:0] n0, b0;
    logic r0;
    tname = "N write";
    K = 250e3; S = 190.0; F0 = 250e6; TAU = 20.0; DRIFT = 0.0;
    clear_seen();
    do_reset();
    wait_lock(12.0, t_rst, t_us);
    for (int i = 0; i < 400 && !ready; i++) @(posedge ref_clk);
    check(lock && ready && gate_en, "locked, trimmed, gate open at N = 15");
    n0 = n; b0 = band; r0 = run;
    e_gate = -1; e_n = -1; e_band = -1; e_run = -1;
    clear_seen();
    fork
      reg_write(4'd0, 8'd10);
      for (k = 0; k < 20; k++) begin
        @(posedge ref_clk); #1;
        if (e_gate < 0 && !gate_en) e_gate = k;
        if (e_n < 0 && n != n0) e_n = k;
        if (e_band < 0 && band != b0) e_band = k;
        if (e_run < 0 && (run != r0 || div_en == 1'b0)) e_run = k;
      end
    join
    check(e_gate >= 0 && e_gate <= 2, $sformatf("gate closes first (edge %0d after the write)", e_gate));
    check(e_n > e_gate, $sformatf("N changes one ref cycle later or more (edge %0d)", e_n));
    check(e_band < 0 || e_band > e_gate, $sformatf("band changes after the gate closed (edge %0d)", e_band));
    check(e_run < 0 || e_run > e_gate, $sformatf("the ring and divider change after the gate closed (edge %0d)", e_run));
    // a raw duty above 50 % at N = 10: the trim searches downwards
    D0 = 0.53;
    t0 = $realtime;
    wait_lock(12.0, t0, t_us);
    check(t_us > 0.0 && searches == 1, $sformatf("relock at N = 10 after a new search in %.2f us", t_us));
    check(int'(n) == 10 && fabs(ferr_lsb()) < 1.0, $sformatf("at 400 MHz (%.2f LSB)", ferr_lsb()));
    check(!status[5], "trim runs again at the new N (trimmed cleared at lock)");
    for (int i = 0; i < 400 && !ready; i++) @(posedge ref_clk);
    check(ready && fabs(duty_at(rise, fall) - 0.5) <= 0.004 && rise < 5'd16,
          $sformatf("ready, duty %.2f %% (raw %.1f %%, rise %0d)", 100 * duty_at(rise, fall), 100 * D0, rise));
    D0 = 0.47;
    // a write during SEARCH restarts the search at the new N
    clear_seen();
    reg_write(4'd0, 8'd13);
    for (int i = 0; i < 60; i++) @(posedge ref_clk);
    check(int'(st) == S_SEARCH, "searching at N = 13");
    reg_write(4'd0, 8'd12);
    t0 = $realtime;
    wait_lock(12.0, t0, t_us);
    check(t_us > 0.0 && int'(n) == 12 && fabs(ferr_lsb()) < 1.0, $sformatf("a write during SEARCH: lock at N = 12 (%.2f LSB) in %.2f us", ferr_lsb(), t_us));
    monitors_check();
  endtask

  // ------------------------------------------------------------------ test: standby (F4, F5, F7)
  real relock_us = 0.0;
  task automatic standby_cycle(input string name, input real t_start_ps, output real t_rel);
    real t_us, t0;
    int  e_gate, e_en, k, moved, e_en1, e_run1, e_rst1, sd0;
    logic d0;
    logic [3:0] b0; logic [7:0] f0; logic [4:0] r0;
    tname = name;
    // in locked TRACK, trimmed
    for (int i = 0; i < 400 && !ready; i++) @(posedge ref_clk);
    b0 = band; f0 = fine; r0 = rise;
    e_gate = -1; e_en = -1;
    @(negedge ref_clk); standby = 1'b1;
    for (k = 0; k < 10; k++) begin
      @(posedge ref_clk); #1;
      if (e_gate < 0 && !gate_en) e_gate = k;
      if (e_en < 0 && (!en || !run)) e_en = k;
    end
    check(e_gate >= 0 && e_en > e_gate, $sformatf("standby: gate closes (edge %0d) a ref cycle or more before en, run = 0 (edge %0d) (F7)", e_gate, e_en));
    check(!en && !run && int'(st) == S_STANDBY, "in standby: en = run = 0");
    T_START = t_start_ps;
    b0 = band; f0 = fine; r0 = rise;                // the codes standby holds
    sd0 = int'(dut.u_lf.sd); d0 = dith;
    moved = 0;
    for (k = 0; k < 80; k++) begin
      @(posedge ref_clk);
      if (band != b0 || fine != f0 || rise != r0 || dith != d0 || int'(dut.u_lf.sd) != sd0) moved++;
    end
    check(moved == 0, "codes, dith, the sigma-delta residue and trim held in standby (G14)");
    clear_seen();
    e_en1 = -1; e_run1 = -1; e_rst1 = -1;
    @(negedge ref_clk); standby = 1'b0; t0 = $realtime;
    for (k = 0; k < 12; k++) begin
      @(posedge ref_clk); #1;
      if (e_en1 < 0 && en) e_en1 = k;
      if (e_run1 < 0 && run) e_run1 = k;
      if (e_rst1 < 0 && !div_rst) e_rst1 = k;
    end
    check(e_en1 >= 0 && e_run1 - e_en1 == 4, $sformatf("exit: en first, run 4 cycles later (%0d, %0d) (F4)", e_en1, e_run1));
    check(e_rst1 == e_run1, "run = 1 and div_rst = 0 on one ref edge (F4)");
    wait_lock(4.0, t0, t_rel);
    check(t_rel > 0.0 && t_rel <= 2.0, $sformatf("relock after standby in %.2f us (<= 2) (ring start %.0f ps)", t_rel, t_start_ps));
    check(searches == 0 && !seen[S_RECOUNT], "no search, no recount after a clean exit");
  endtask
  task automatic standby_tests();
    real t_us, t0, t_rel;
    bit  ok;
    tname = "standby";
    K = 250e3; S = 190.0; F0 = 250e6; TAU = 20.0; DRIFT = 0.0; T_START = T_ST0;
    // standby asked during SEARCH waits until CAL is done
    clear_seen();
    do_reset();
    wait_st(S_SEARCH, 100, ok);
    @(negedge ref_clk); standby = 1'b1;
    wait_st(S_STANDBY, 400, ok);
    check(ok && seen[S_CAL] && seen[S_TRACK], "standby during SEARCH: entered only after CAL, from TRACK");
    @(negedge ref_clk); standby = 1'b0; t0 = $realtime;
    wait_lock(4.0, t0, t_us);
    check(t_us > 0.0, $sformatf("locks after that exit (%.2f us)", t_us));
    // standby and exit over the leaf's start latency at tt (0.45..1.1 ns): the first div
    // edge lands T_START + T_DIV late, a saturated TDC
    standby_cycle("standby mid", 775.0, relock_us);
    standby_cycle("standby early", 450.0, t_rel);
    standby_cycle("standby late", 1100.0, t_rel);
    T_START = T_ST0;
    standby_cycle("standby N=8", T_ST0, t_rel);
    // first edges far past the restart's shortest latency: the model's DCO at N = 8 lands 136
    // codes late at tt (tau 18 ps) and about 215 at ff (tau 12.7 ps), still slewing in after
    // twelve saturated reads
    tname = "standby N=8 long start";
    reg_write(4'd0, 8'd8);
    cycles(4);
    wait_lock(12.0, $realtime, t_us);
    check(t_us > 0.0 && int'(n) == 8, $sformatf("locks at N = 8 (%.2f us)", t_us));
    standby_cycle("standby N=8 long start", 2400.0, t_rel);
    standby_cycle("standby N=8 longest start", 4000.0, t_rel);
    T_START = T_ST0;
    tname = "standby";
    monitors_check();
  endtask


  // ------------------------------------------------------------------ test: case 1 (held codes stale at exit)
  task automatic case1();
    real t_us, t0;
    bit  ok;
    int  acc_moved;
    tname = "case 1";
    K = 250e3; S = 190.0; F0 = 250e6; TAU = 20.0; DRIFT = 0.0; T_START = T_ST0;
    clear_seen();
    do_reset();
    wait_lock(12.0, t_rst, t_us);
    for (int i = 0; i < 400 && !ready; i++) @(posedge ref_clk);
    @(negedge ref_clk); standby = 1'b1;
    wait_st(S_STANDBY, 20, ok);
    DRIFT = 0.01;                                   // the die warmed: +1 % (24 LSB) while in standby
    cycles(40);
    clear_seen();
    @(negedge ref_clk); standby = 1'b0; t0 = $realtime;
    wait_st(S_TRACK, 20, ok);
    cycles(2);
    acc_moved = 0;
    for (int i = 0; i < 6 && int'(st) == S_TRACK; i++) begin
      real a0;
      a0 = dut.u_lf.acc;
      @(posedge ref_clk); #1;
      if (dut.u_lf.acc != a0 && (dut.e >= 8 || dut.e <= -8)) acc_moved++;
    end
    check(acc_moved == 0, "acc frozen while |e| >= 8 after the exit (F4)");
    wait_lock(8.0, t0, t_us);
    check(seen[S_RECOUNT] && !seen[S_SEARCH], "|e| >= 8 for 4 cycles: one count window, no search");
    check(t_us > 0.0 && t_us <= 3.0, $sformatf("relock with a 1 %% stale code in %.2f us", t_us));
    check(fabs(ferr_lsb()) < 1.0, $sformatf("locked on the drifted DCO (%.2f LSB)", ferr_lsb()));
    // a small stale code (+0.12 %, 2.9 LSB): the phase settles short of the lock window with
    // acc held until it lands, then the integrator takes it in; no recount
    for (int i = 0; i < 400 && !ready; i++) @(posedge ref_clk);
    @(negedge ref_clk); standby = 1'b1;
    wait_st(S_STANDBY, 20, ok);
    DRIFT = DRIFT + 0.0012;
    cycles(40);
    clear_seen();
    @(negedge ref_clk); standby = 1'b0; t0 = $realtime;
    wait_lock(8.0, t0, t_us);
    check(t_us > 0.0 && t_us <= 2.0 && !seen[S_RECOUNT], $sformatf("relock with a 2.9 LSB stale code in %.2f us (<= 2), no recount (%0d)", t_us, seen[S_RECOUNT]));
    // target outside the band after the drift: SEARCH
    @(negedge ref_clk); standby = 1'b1;
    wait_st(S_STANDBY, 20, ok);
    DRIFT = 0.10;                                   // +10 %: the target leaves the band
    cycles(40);
    clear_seen();
    @(negedge ref_clk); standby = 1'b0; t0 = $realtime;
    wait_lock(12.0, t0, t_us);
    check(seen[S_RECOUNT] && seen[S_SEARCH], "target outside the band: recount, then SEARCH");
    check(t_us > 0.0 && fabs(ferr_lsb()) < 1.0, $sformatf("relock after the search in %.2f us (%.2f LSB)", t_us, ferr_lsb()));
    DRIFT = 0.0;
    monitors_check();
  endtask

  // ------------------------------------------------------------------ test: case 2 (band step while tracking)
  task automatic case2(input string name, input real gap, input bit wrong_spacing, input bit up = 1'b0);
    real t_us, t0, a_before, a_after;
    int  drops, steps, k;
    logic [3:0] b0;
    bit  ok;
    tname = name;
    K = 250e3; S = 190.0; F0 = 250e6; TAU = 20.0; DRIFT = 0.0; T_START = T_ST0;
    if (!up) begin
      GAP_B = 6; GAP = gap;                         // bands above 6 sit `gap` LSB higher
      F0 = 250e6 - K * gap;                         // the N = 15 target at band 7, fine ~71
    end else begin
      GAP_B = 7; GAP = gap;                         // bands above 7 sit `gap` LSB higher
      F0 = 600e6 - K * (7 * S + 200.0);             // the target at band 7, fine ~200
    end
    clear_seen();
    do_reset();
    if (wrong_spacing) reg_write(4'd12, 8'd130);    // a spacing register 60 LSB off: the step's phase saturates
    wait_lock(12.0, t_rst, t_us);
    for (int i = 0; i < 400 && !ready; i++) @(posedge ref_clk);
    b0 = band;
    check(lock, $sformatf("locked in band %0d, acc %.1f", band, dut.u_lf.acc / 4096.0));
    clear_seen();
    drops = 0; steps = 0; a_before = 0.0; a_after = 0.0;
    // temperature ramp: 2e-5 a ref cycle (0.05 LSB a cycle) until the band steps
    for (k = 0; k < 6000 && band == b0 && !seen[S_SEARCH]; k++) begin
      @(posedge ref_clk); #1;
      DRIFT = DRIFT + (up ? -2e-5 : 2e-5);
      if (!lock) drops++;
      a_before = a_after; a_after = dut.u_lf.acc / 4096.0;
    end
    @(posedge ref_clk); #1;
    a_after = dut.u_lf.acc / 4096.0;
    check(int'(band) == int'(b0) + (up ? 1 : -1) || seen[S_SEARCH],
          $sformatf("acc at %0d for 8 cycles: band %0d -> %0d", up ? 247 : 8, b0, band));
    check(!seen[S_SEARCH] || wrong_spacing, $sformatf("band step on the same edge as acc moves by the spacing (acc %.1f -> %.1f)", a_before, a_after));
    for (k = 0; k < 300; k++) begin
      @(posedge ref_clk);
      DRIFT = DRIFT + (up ? -2e-5 : 2e-5);
      if (!lock) drops++;
    end
    if (!wrong_spacing) begin
      check(drops == 0, $sformatf("lock holds through the band step (%0d cycles unlocked)", drops));
      check(lock && fabs(ferr_lsb()) < 1.5, $sformatf("locked in band %0d after the step (%.2f LSB)", band, ferr_lsb()));
    end else begin
      t0 = $realtime;
      wait_lock(12.0, t0, t_us);
      check(seen[S_SEARCH] && !seen[S_ACQ] || seen[S_SEARCH], "lock lost after the step: SEARCH, not ACQUIRE");
      check(after_track_state == S_SEARCH, $sformatf("the state after TRACK was %0d (SEARCH = 2)", after_track_state));
      check(lock && fabs(ferr_lsb()) < 1.0, $sformatf("relocked after the search (%.2f LSB)", ferr_lsb()));
    end
    GAP = 0.0; GAP_B = 99; DRIFT = 0.0;
    monitors_check();
  endtask
  int after_track_state = -1;
  always @(posedge ref_clk) if (int'(st_q) == S_TRACK && int'(st) != S_TRACK) after_track_state = st;

  // ------------------------------------------------------------------ test: case 3 (every band boundary)
  task automatic case3(input real s_codes);
    real f, c;
    int  nb, checked;
    bit  ok;
    tname = $sformatf("case 3 S=%0.0f", s_codes);
    K = 210e3; S = s_codes; TAU = 20.0; DRIFT = 0.0; GAP = 0.0; GAP_B = 99;
    checked = 0;
    for (int b = 0; b < 15; b++) begin
      for (int side = 0; side < 2; side++) begin
        // the N = 15 target just above band b's 247, or just below band b+1's 8
        c = (side == 0) ? 249.0 : 6.0;
        nb = (side == 0) ? b : b + 1;
        F0 = 600e6 - K * (nb * S + c);
        if (F0 < 60e6) continue;
        clear_seen();
        do_reset();
        wait_st(S_RESTART, 400, ok);
        c = code_for(600e6, band);
        check(ok && c >= 8.0 && c <= 247.0,
              $sformatf("target at band %0d code %.0f: band %0d chosen, target at %.1f", nb, (side == 0) ? 249.0 : 6.0, band, c));
        checked++;
      end
    end
    monitors_check();
  endtask

  // ------------------------------------------------------------------ test: loss of lock
  task automatic lol_test();
    real t_us, t0;
    bit  ok, kp_x2;
    tname = "lol";
    K = 250e3; S = 190.0; F0 = 250e6; TAU = 20.0; DRIFT = 0.0; T_START = T_ST0;
    clear_seen();
    do_reset();
    reg_write(4'd0, 8'd8);
    wait_lock(12.0, t_rst, t_us);
    for (int i = 0; i < 400 && !ready; i++) @(posedge ref_clk);
    clear_seen();
    DRIFT = 0.004;                                  // a 0.4 % (5 LSB) frequency step
    wait_st(S_ACQ, 100, ok);
    check(ok && lol && !lock && !gate_en, "a frequency step: lol, gate closed, ACQUIRE");
    @(posedge ref_clk); #1;
    kp_x2 = dut.u_lf.kp_now == dut.u_seq.kp_hi && dut.u_seq.kp_hi <= 10'(2 * dut.kp_c) && dut.u_seq.kp_hi > dut.kp_c;
    check(kp_x2, $sformatf("ACQUIRE after lol at x2 the calibrated Kp (%0d, cal %0d)", dut.u_lf.kp_now, dut.kp_c));
    t0 = $realtime;
    wait_lock(4.0, t0, t_us);
    check(t_us > 0.0 && !seen[S_SEARCH] && !seen[S_CAL], $sformatf("relock without search or CAL in %.2f us", t_us));
    check(lol, "lol is sticky after the relock");
    reg_write(4'd14, 8'h01);
    cycles(2);
    check(!lol, "lol cleared by a status write");
    DRIFT = 0.0;
    monitors_check();
  endtask

  // ------------------------------------------------------------------ test: latency d = 2 (F1)
  task automatic latency_test();
    real t_us, acc0;
    int  kp0, f_before, f_mid, f_after, f_exp;
    real pterm, sum;
    tname = "latency";
    K = 250e3; S = 190.0; F0 = 250e6; TAU = 20.0; DRIFT = 0.0;
    clear_seen();
    do_reset();
    wait_lock(12.0, t_rst, t_us);
    cycles(20);
    // force e = +8 for one TDC capture: q changes 5 ns after a rise and holds past the fall
    @(posedge ref_clk); #5000;
    f_before = fine; acc0 = dut.u_lf.acc; kp0 = dut.u_lf.kp_now;
    q_force = 32'h00FF_FFFF; q_force_en = 1'b1;     // code 24
    @(negedge ref_clk); #5000;
    f_mid = fine;
    q_force_en = 1'b0;
    @(posedge ref_clk); #1;
    f_after = fine;
    pterm = kp0 * 8.0 / 256.0;
    sum   = acc0 + kp0 * 8.0 + pterm * 4096.0;       // Q.12: acc + Ki e + Kp e
    f_exp = int'($floor(sum / 4096.0));                // fine = floor(x), the fraction in dith
    check(f_mid == f_before, "q captured on ref's fall does not reach fine before the next rise");
    check(f_after == f_exp, $sformatf("on the next rise fine = floor(acc + Ki e + Kp e) for e = 8 (%0d, expected %0d): d = 2", f_after, f_exp));
    cycles(60);
    check(lock, "one kick of e = 8 does not lose lock");
    monitors_check();
  endtask

  // ------------------------------------------------------------------ test: warm start, force, override
  task automatic warm_force();
    real t_us;
    int  wb, wf, wk;
    tname = "warm start";
    K = 250e3; S = 190.0; F0 = 250e6; TAU = 20.0; DRIFT = 0.0;
    clear_seen();
    do_reset();
    wait_lock(12.0, t_rst, t_us);
    wb = band; wf = dut.u_lf.acc_int; wk = dut.kp_c;
    clear_seen();
    rst_n = 1'b0; #100000;
    @(negedge ref_clk); rst_n = 1'b1; t_rst = $realtime;
    reg_write(4'd7, 8'h80 | 8'(wb));
    reg_write(4'd8, 8'(wf));
    reg_write(4'd9, 8'(wk > 255 ? 255 : wk));
    wait_lock(6.0, t_rst, t_us);
    check(t_us > 0.0 && t_us <= 2.5 && !seen[S_SEARCH] && !seen[S_CAL],
          $sformatf("warm start (band %0d, fine %0d, Kp %0d): lock in %.2f us without SEARCH or CAL", wb, wf, wk, t_us));
    tname = "force";
    reg_write(4'd6, 8'd200);
    reg_write(4'd5, 8'hC3);
    @(posedge ref_clk); #1;
    check(band == 4'd3 && fine == 8'd200, $sformatf("force band 3, fine 200 (%0d, %0d)", band, fine));
    reg_write(4'd5, 8'h00);
    @(posedge ref_clk); #1;
    check(int'(band) == wb, "force released: the loop's codes again");
    tname = "dcc override";
    reg_write(4'd10, 8'h85);
    @(posedge ref_clk); #1;
    check(rise == 5'd5 && fall == 5'd26 && status[5], $sformatf("override: rise 5, fall 26, trimmed (%0d, %0d)", rise, fall));
    reg_write(4'd10, 8'h00);
    reg_write(4'd7, 8'h00);
  endtask

  // ------------------------------------------------------------------ test: the leaves' corners
  // K_fine at 600 MHz, tau and the start latency from the dco and tdc leaves, t_div from the
  // divider; K_fine at 320 MHz from the phase step of one LSB at N = 8 (1.6 codes at tt, 2.7
  // at ff, ss scaled as tt). kf = 1 takes K_fine proportional to f instead (G 0.3..1.2).
  // The target is placed at band 3, code 120 + frac.
  real lock_c[3][2];                              // worst lock time, corner x (N = 8, 15)
  real relock_c[3];
  string cname[3] = '{"tt", "ss", "ff"};
  task automatic corner_set(input int c, input int nn, input bit kf, input real frac);
    real k600, k320, f, kk;
    case (c)
      0: begin k600 = 272e3; k320 = 362e3; TAU = 17.66; T_DIV = 313.0; CODE0 = 16.1; end
      1: begin k600 = 187e3; k320 = 249e3; TAU = 25.05; T_DIV = 445.0; CODE0 = 16.0; end
      default: begin k600 = 351e3; k320 = 439e3; TAU = 12.71; T_DIV = 232.0; CODE0 = 16.0; end
    endcase
    f = 40e6 * nn;
    kk = kf ? k600 * f / 600e6 : k320 + (k600 - k320) * (f - 320e6) / 280e6;
    K = kk; S = 185.0; DRIFT = 0.0; GAP = 0.0; GAP_B = 99; WOBBLE = 0.0;
    F0 = f - K * (3 * S + 120.0 + frac);
  endtask
  function automatic real lat(input int c, input int i);      // start latency lo, mid, hi (ps)
    real lo, hi;
    case (c)
      0: begin lo = 450.0; hi = 1100.0; end
      1: begin lo = 530.0; hi = 1270.0; end
      default: begin lo = 370.0; hi = 930.0; end
    endcase
    return lo + (hi - lo) * i / 2.0;
  endfunction
  task automatic corner_reset(input int c, input int nn, input bit kf, input real frac, input int li);
    real t_us, g_cal, g_acq, g_hi, t_rel;
    int  kp_acq_n;
    tname = $sformatf("%s N=%0d frac %.2f L %.0f%s", cname[c], nn, frac, lat(c, li), kf ? " K~f" : "");
    corner_set(c, nn, kf, frac);
    T_START = lat(c, li);
    clear_seen();
    do_reset();
    if (nn != 15) reg_write(4'd0, 8'(nn));
    wait_lock(12.0, t_rst, t_us);
    if (!kf && (t_us < 0.0 || t_us > lock_c[c][nn == 15])) lock_c[c][nn == 15] = (t_us < 0.0) ? 99.0 : t_us;
    check(t_us > 0.0 && t_us <= 8.0, $sformatf("lock from reset in %.2f us (<= 8), G = %.2f", t_us, g_of(256) ));
    check(searches == 1 && fabs(ferr_lsb()) < 1.0, $sformatf("one search, frequency within 1 LSB (%.2f)", ferr_lsb()));
    g_cal = g_of(dut.kp_c);
    kp_acq_n = int'(dut.u_seq.kp_acq_n);
    g_acq = g_of(kp_acq_n); g_hi = g_of(int'(dut.u_seq.kp_hi));
    check(dut.cal_ok && g_cal >= 0.12 && g_cal <= 0.20, $sformatf("CAL: g = %.3f (cal_ok %0d)", g_cal, dut.cal_ok));
    check(g_acq <= 0.35 && g_hi <= 0.35, $sformatf("no gear above g = 0.35 (acquire %.3f, x2 %.3f)", g_acq, g_hi));
    begin
      int u, emax; real code_t;
      u = 0; emax = 0;
      for (int i = 0; i < 64; i++) begin
        @(posedge ref_clk); #1;
        u += int'(fine) + int'(dith);
        if (dut.e > emax) emax = dut.e;
        if (-dut.e > emax) emax = -dut.e;
      end
      code_t = code_for(40e6 * nn, band);
      check(fabs(u / 64.0 - code_t) <= 0.1, $sformatf("locked: mean of fine + dith %.3f against the plant's %.3f (<= 0.1 LSB); |e| <= %0d", u / 64.0, code_t, emax));
    end
    cycles(36);
    check(lock && !lol, "still locked 100 cycles later");
    monitors_check();
    if (frac == 0.5 && !kf) begin
      for (int i = 0; i < 3; i += 2) begin
        standby_cycle($sformatf("%s N=%0d standby L %.0f", cname[c], nn, lat(c, i)), lat(c, i), t_rel);
        if (t_rel < 0.0 || t_rel > relock_c[c]) relock_c[c] = (t_rel < 0.0) ? 99.0 : t_rel;
      end
      tname = $sformatf("%s N=%0d standby", cname[c], nn);
      monitors_check();
    end
  endtask
  task automatic corner_tests();
    real fr[3] = '{0.06, 0.5, 0.94};
    for (int c = 0; c < 3; c++) begin
      lock_c[c][0] = 0.0; lock_c[c][1] = 0.0; relock_c[c] = 0.0;
      for (int ni = 0; ni < 2; ni++)
        for (int j = 0; j < 3; j++)
          corner_reset(c, ni ? 15 : 8, 1'b0, fr[j], (j + ni) % 3);
      corner_reset(c, 8, 1'b1, 0.5, 1);
      corner_reset(c, 15, 1'b1, 0.5, 1);
    end
  endtask

  // ------------------------------------------------------------------ test: warm start without a Kp
  // On the leaves' plants: lock from reset, then a reset and a warm start at that lock's band
  // and fine code, or that code k LSB off, with register 9 at its reset value, 40 locked
  // cycles, standby and exit. The warm code moves with temperature and supply between the lock
  // and the start: a 2 K step moves the DCO by 10 to 13 fine LSB at ss. The start measures the
  // slope with the search's fine trials alone, at the warm band; neither it nor the exit may
  // recount.
  real warm_lock_max = 0.0, warm_relock_max = 0.0;
  task automatic warm_nokp(input int c, input int nn, input real l_ps, input int k);
    real t_us, t_rel;
    int  wb, wf;
    tname = $sformatf("%s N=%0d warm start, no Kp, L %.0f, code %0d LSB off", cname[c], nn, l_ps, k);
    corner_set(c, nn, 1'b0, 0.5);
    T_START = l_ps;
    clear_seen();
    do_reset();
    if (nn != 15) reg_write(4'd0, 8'(nn));
    wait_lock(12.0, t_rst, t_us);
    wb = band; wf = dut.u_lf.acc_int;
    check(t_us > 0.0 && dut.cal_ok, $sformatf("lock from reset in %.2f us, band %0d, fine %0d", t_us, wb, wf));

    // reset, then band and fine written during BIAS_WAIT, register 9 left at 0
    clear_seen();
    rst_n = 1'b0; #100000;
    @(negedge ref_clk); rst_n = 1'b1; t_rst = $realtime;
    if (nn != 15) reg_write(4'd0, 8'(nn));
    reg_write(4'd7, 8'h80 | 8'(wb));
    reg_write(4'd8, 8'(wf + k));
    wait_lock(12.0, t_rst, t_us);
    if (t_us < 0.0 || t_us > warm_lock_max) warm_lock_max = (t_us < 0.0) ? 99.0 : t_us;
    check(t_us > 0.0 && t_us <= 8.0 && searches == 1 && band_trials == 0 && !seen[S_RECOUNT],
          $sformatf("warm start: lock in %.2f us (<= 8), fine trials alone (%0d band trials, %0d searches), no recount (%0d), Kp %0d, g = %.3f",
                    t_us, band_trials, searches, seen[S_RECOUNT], dut.kp_c, g_of(dut.kp_c)));
    check(fabs(ferr_lsb()) < 1.0, $sformatf("frequency at lock within 1 LSB (%.2f LSB)", ferr_lsb()));
    check(seen[S_CAL] && dut.cal_ok && g_of(dut.kp_c) >= 0.12 && g_of(dut.kp_c) <= 0.20,
          $sformatf("calibrated before the first lock: cal_ok %0d, g = %.3f", dut.cal_ok, g_of(dut.kp_c)));
    cycles(40);

    standby_cycle(tname, l_ps, t_rel);
    if (t_rel < 0.0 || t_rel > warm_relock_max) warm_relock_max = (t_rel < 0.0) ? 99.0 : t_rel;
    reg_write(4'd7, 8'h00);
    monitors_check();
  endtask
  // the leaf's start latency low and high, and at ss and ff the first edge of the transistor
  // loop at N = 15 (2.29 and 1.65 ns after the restart, t_div included); the warm code right,
  // and k = +-3, +-10 LSB off at N = 15, +-10, +-20 at N = 8
  task automatic warm_nokp_tests();
    int ofs15[5] = '{0, -3, 3, -10, 10};
    int ofs8[5]  = '{0, -10, 10, -20, 20};
    for (int c = 0; c < 3; c++)
      for (int ni = 0; ni < 2; ni++)
        for (int j = 0; j < 5; j++) begin
          int nn, k;
          nn = ni ? 8 : 15;
          k  = ni ? ofs8[j] : ofs15[j];
          warm_nokp(c, nn, lat(c, 0), k);
          warm_nokp(c, nn, lat(c, 2), k);
          if (c == 1) warm_nokp(c, nn, 2290.0 - 445.0, k);
          if (c == 2) warm_nokp(c, nn, 1650.0 - 232.0, k);
        end
  endtask

  // ------------------------------------------------------------------ test: CAL under drift (K3)
  // On the leaves' plants: the first DCO's gate-line drift (kind 0), or a 0.3 % frequency
  // step `at` cycles into CAL (kind 1, the sign alternating with N). CAL's G against the
  // plant's, and lock.
  task automatic cal_disturbed(input int c, input int nn, input int kind, input int at);
    real t_us, t0, g_cal, g_acq, g_hi, g_true, g_meas;
    bit  ok;
    tname = $sformatf("%s N=%0d %s", cname[c], nn, kind == 0 ? "gate drift" : $sformatf("step in CAL +%0d", at));
    corner_set(c, nn, 1'b0, 0.5);
    T_START = lat(c, 1);
    clear_seen();
    if (kind == 0) GATE_AMP = 0.0025;
    do_reset();
    if (nn != 15) reg_write(4'd0, 8'(nn));
    if (kind == 1) begin
      wait_st(S_CAL, 600, ok);
      cycles(at);
      DRIFT = (nn == 8) ? 0.003 : -0.003;
      t0 = $realtime;
      wait_lock(12.0, t0, t_us);
      check(ok && t_us > 0.0, $sformatf("the step %0d cycles into CAL: lock %.2f us after it", at, t_us));
    end else begin
      wait_lock(12.0, t_rst, t_us);
      check(t_us > 0.0 && t_us <= 8.0, $sformatf("lock from reset in %.2f us (<= 8), drift at lock %.3f %%", t_us, 100 * DRIFT));
    end
    g_true = g_of(256) * (1.0 + DRIFT);
    g_meas = (dut.u_seq.inv_g == 0) ? 0.0 : 256.0 / dut.u_seq.inv_g;
    check(dut.cal_ok && g_meas >= 0.9 * g_true && g_meas <= 1.1 * g_true,
          $sformatf("CAL: G %.3f against the plant's %.3f (%.1f %%, cal_ok %0d, CAL entered %0d)",
                    g_meas, g_true, 100 * (g_meas / g_true - 1.0), dut.cal_ok, seen[S_CAL]));
    g_cal = g_of(dut.kp_c);
    g_acq = g_of(int'(dut.u_seq.kp_acq_n)); g_hi = g_of(int'(dut.u_seq.kp_hi));
    check(g_cal >= 0.12 && g_cal <= 0.20 && g_acq <= 0.35 && g_hi <= 0.35,
          $sformatf("g = %.3f, no gear above g = 0.35 (acquire %.3f, x2 %.3f)", g_cal, g_acq, g_hi));
    check(searches == 1 && fabs(ferr_lsb()) < 1.0, $sformatf("one search, frequency within 1 LSB (%.2f)", ferr_lsb()));
    cycles(100);
    check(lock && !lol, "still locked 100 cycles later, no lol");
    GATE_AMP = 0.0; DRIFT = 0.0;
    monitors_check();
  endtask
  task automatic cal_drift_tests();
    real t_us, t0;
    bit  ok;
    for (int c = 0; c < 3; c++)
      for (int ni = 0; ni < 2; ni++) begin
        cal_disturbed(c, ni ? 15 : 8, 0, 0);
        cal_disturbed(c, ni ? 15 : 8, 1, ni ? 22 : 6);
      end
    // an N write during CAL ends it: a new search at the new N, and CAL again
    tname = "N write during CAL";
    corner_set(0, 15, 1'b0, 0.5);
    T_START = lat(0, 1);
    clear_seen();
    do_reset();
    wait_st(S_CAL, 600, ok);
    cycles(10);
    clear_seen();
    reg_write(4'd0, 8'd12);
    cycles(2);
    check(ok && int'(st) != S_CAL && !dut.u_cal.busy && dut.probe == 0, $sformatf("CAL ended by the write (st %0d)", st));
    t0 = $realtime;
    wait_lock(12.0, t0, t_us);
    check(t_us > 0.0 && int'(n) == 12 && searches == 1 && seen[S_CAL] && dut.cal_ok,
          $sformatf("lock at N = 12 after a new search and CAL in %.2f us (cal_ok %0d)", t_us, dut.cal_ok));
    monitors_check();
  endtask

  // ------------------------------------------------------------------ test: CAL cannot succeed (G5)
  task automatic cal_fail_tests();
    real t_us, t0;
    bit  ok;
    // a plant gain below G = 0.2: CAL's result is refused
    tname = "cal fail G 0.14";
    K = 100e3; S = 190.0; TAU = 30.0; DRIFT = 0.0; GAP = 0.0; GAP_B = 99; WOBBLE = 0.0; T_START = T_ST0;
    T_DIV = 313.0; CODE0 = 16.0;
    F0 = 600e6 - K * (3 * S + 120.5);
    clear_seen();
    do_reset();
    wait_st(S_TRACK, 800, ok);
    check(ok && status[8] && !dut.cal_ok, $sformatf("G = %.2f: cal_fail set, TRACK on the preset gain (CAL ran %0d)", g_of(256), seen[S_CAL]));
    t0 = $realtime;
    wait_lock(12.0, t0, t_us);
    check(t_us > 0.0, $sformatf("locks on the preset gain (g = %.3f) in %.2f us after TRACK", g_of(dut.kp_c), t_us));
    monitors_check();
    // a frequency that never settles (a ramp of 0.15 LSB a cycle through ACQUIRE): no entry
    tname = "cal fail no entry";
    K = 250e3; S = 190.0; F0 = 250e6; TAU = 20.0; DRIFT = 0.0; T_DIV = 313.0;
    clear_seen();
    do_reset();
    wait_st(S_ACQ, 400, ok);
    for (int i = 0; i < 200 && int'(st) == S_ACQ; i++) begin
      @(posedge ref_clk);
      DRIFT = DRIFT + 0.15 * K / 600e6;
    end
    check(int'(st) == S_TRACK && !seen[S_CAL] && status[8], $sformatf("no entry: TRACK after the 64-read fallback, cal_fail (st %0d)", st));
    t0 = $realtime;
    wait_lock(12.0, t0, t_us);
    check(t_us > 0.0, $sformatf("locks on the preset gain (g = %.3f) in %.2f us after the ramp stops", g_of(dut.kp_c), t_us));
    // a failed CAL runs once more after a loss of lock
    tname = "cal fail no entry, lol";
    clear_seen();
    DRIFT = DRIFT + 0.004;
    wait_st(S_ACQ, 100, ok);
    check(ok && lol, "a frequency step: lol, ACQUIRE");
    t0 = $realtime;
    wait_lock(12.0, t0, t_us);
    check(t_us > 0.0 && seen[S_CAL] && dut.cal_ok && !status[8] && !seen[S_SEARCH],
          $sformatf("CAL again after the loss of lock: cal_ok %0d, g = %.3f, lock in %.2f us", dut.cal_ok, g_of(dut.kp_c), t_us));
    clear_seen();
    DRIFT = DRIFT - 0.004;
    wait_st(S_ACQ, 100, ok);
    t0 = $realtime;
    wait_lock(12.0, t0, t_us);
    check(ok && t_us > 0.0 && !seen[S_CAL], $sformatf("a second loss of lock after a good CAL: relock without CAL in %.2f us", t_us));
    DRIFT = 0.0;
    monitors_check();
  endtask


  // ------------------------------------------------------------------ seed sweep
  // The reset cases and the band steps again with other noise seeds (jitter on every DCO
  // half period): lock time, CAL's gain and the x2 gear, and the step holding lock.
  real lock_max_us = 0.0;
  task automatic seed_sweep(input int nseeds);
    int  keep_ofs;
    real t_us, g_cal, g_hi;
    keep_ofs = seed_ofs;
    for (int sd = 1; sd <= nseeds; sd++) begin
      seed_ofs = keep_ofs + 1000 * sd;
      for (int c = 0; c < 9; c++) begin
        int nn; real k, ss, f0, tau;
        case (c)
          0: begin nn = 8;  k = 250e3; ss = 190.0; f0 = 250e6; tau = 20.0; end
          1: begin nn = 15; k = 250e3; ss = 190.0; f0 = 250e6; tau = 20.0; end
          2: begin nn = 8;  k = 210e3; ss = 205.0; f0 = 200e6; tau = 30.0; end
          3: begin nn = 15; k = 210e3; ss = 205.0; f0 = 200e6; tau = 30.0; end
          4: begin nn = 8;  k = 300e3; ss = 150.0; f0 = 290e6; tau = 12.0; end
          5: begin nn = 15; k = 300e3; ss = 150.0; f0 = 290e6; tau = 12.0; end
          6: begin nn = 8;  k = 300e3; ss = 170.0; f0 = 230e6; tau = 30.0; end
          7: begin nn = 15; k = 210e3; ss = 205.0; f0 = 150e6; tau = 12.0; end
          default: begin nn = 11; k = 250e3; ss = 190.0; f0 = 250e6; tau = 20.0; end
        endcase
        tname = $sformatf("sweep %0d N=%0d K%0.0f tau%0.0f", sd, nn, k / 1e3, tau);
        K = k; S = ss; F0 = f0; TAU = tau; DRIFT = 0.0; GAP = 0.0; GAP_B = 99; T_START = T_ST0;
        clear_seen();
        do_reset();
        if (nn != 15) reg_write(4'd0, 8'(nn));
        wait_lock(12.0, t_rst, t_us);
        if (t_us > lock_max_us) lock_max_us = t_us;
        g_cal = g_of(dut.kp_c); g_hi = g_of(int'(dut.u_seq.kp_hi));
        check(t_us > 0.0 && t_us <= 8.0 && g_cal >= 0.12 && g_cal <= 0.20 && g_hi <= 0.35 && dut.cal_ok,
              $sformatf("lock in %.2f us, CAL g = %.3f, x2 %.3f", t_us, g_cal, g_hi));
      end
      case2($sformatf("sweep %0d band step", sd), 0.0, 1'b0);
      case2($sformatf("sweep %0d band gap up", sd), 12.0, 1'b0, 1'b1);
    end
    seed_ofs = keep_ofs;
  endtask

  // ------------------------------------------------------------------ main
  initial begin
    real t_us, t0;
    bit  ok;
    int  b0, f0i, dfine;
    $display("tb_wardco: behavioural plant, Verilator");
    if ($test$plusargs("dac0")) T_DAC = 1.0;

    // ---- lock from reset, mid-range plant (K 250 kHz, S 190, tau 20 ps)
    if (sel < 0 || sel == 0) lock_from_reset("reset N=8 mid", 8, 250e3, 190.0, 250e6, 20.0, lock_us_n8);
    search_len_n8 = search_cycles;
    if (sel < 0 || sel == 1) lock_from_reset("reset N=15 mid", 15, 250e3, 190.0, 250e6, 20.0, lock_us_n15);
    search_len_n15 = search_cycles;
    // ---- corners of the plant
    if (sel < 0 || sel == 2) lock_from_reset("reset N=8 slow", 8, 210e3, 205.0, 200e6, 30.0, t_us);
    if (sel < 0 || sel == 3) lock_from_reset("reset N=15 slow", 15, 210e3, 205.0, 200e6, 30.0, t_us);
    if (sel < 0 || sel == 4) lock_from_reset("reset N=8 fast", 8, 300e3, 150.0, 290e6, 12.0, t_us);
    if (sel < 0 || sel == 5) lock_from_reset("reset N=15 fast", 15, 300e3, 150.0, 290e6, 12.0, t_us);
    if (sel < 0 || sel == 6) lock_from_reset("reset N=8 K300 tau30", 8, 300e3, 170.0, 230e6, 30.0, t_us);
    if (sel < 0 || sel == 7) lock_from_reset("reset N=15 K210 tau12", 15, 210e3, 205.0, 150e6, 12.0, t_us);
    if (sel < 0 || sel == 8) lock_from_reset("reset N=11 mid", 11, 250e3, 190.0, 250e6, 20.0, t_us);

    if (sel < 0 || sel == 20) lf_unit();
    if (sel < 0 || sel == 21) registers();
    if (sel < 0 || sel == 22) n_write();
    if (sel < 0 || sel == 23) standby_tests();
    if (sel < 0 || sel == 24) case1();
    if (sel < 0 || sel == 25) case2("case 2 band step", 0.0, 1'b0);
    if (sel < 0 || sel == 26) case2("case 2 band gap", 14.0, 1'b0);
    if (sel < 0 || sel == 27) case2("case 2 lost", 0.0, 1'b1);
    if (sel < 0 || sel == 28) case3(150.0);
    if (sel < 0 || sel == 29) case3(205.0);
    if (sel < 0 || sel == 30) lol_test();
    if (sel < 0 || sel == 31) latency_test();
    if (sel < 0 || sel == 32) warm_force();
    if (sel < 0 || sel == 33) case2("case 2 band step up", 0.0, 1'b0, 1'b1);
    if (sel < 0 || sel == 34) case2("case 2 band gap up", 14.0, 1'b0, 1'b1);
    if (sel < 0 || sel == 35) seed_sweep(4);
    if (sel < 0 || sel == 36) corner_tests();
    if (sel < 0 || sel == 37) cal_fail_tests();
    if (sel < 0 || sel == 38) cal_drift_tests();
    if (sel < 0 || sel == 39) warm_nokp_tests();

    $display("lock_us_max = %.3f", lock_max_us);
    $display("lock_us_n8 = %.3f", lock_us_n8);
    $display("lock_us_n15 = %.3f", lock_us_n15);
    if (sel < 0 || sel == 36)
      for (int c = 0; c < 3; c++) begin
        $display("lock_us_n8_%s = %.3f", cname[c], lock_c[c][0]);
        $display("lock_us_n15_%s = %.3f", cname[c], lock_c[c][1]);
        $display("relock_us_%s = %.3f", cname[c], relock_c[c]);
      end
    if (sel < 0 || sel == 39) begin
      $display("lock_us_warm = %.3f", warm_lock_max);
      $display("relock_us_warm = %.3f", warm_relock_max);
    end
    $display("search_cycles_n8 = %0d", search_len_n8);
    $display("search_cycles_n15 = %0d", search_len_n15);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #(5000000000);                                  // 5 ms of simulated time at most
    $display("MISS  bench timeout");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks + 1);
    $finish;
  end
endmodule
