`timescale 1ns/1ps
// ============================================================================
// wardco_cal.sv  loop-gain measurement, Kp for g_tgt
// ============================================================================
// What is measured: G = K_fine*T_ref/(f_out*tau), the TDC codes of phase that one fine
// LSB moves in one reference cycle. Since g = Kp*G, Kp = g_tgt/G; K_fine, tau and f_out
// need not be known one by one, and nothing about them is assumed.
// How: the loop is open (acc held; on entry acc took the proportional term, so fine
// stays at the code the loop was making and the phase barely drifts; fine follows acc's
// fraction through a sigma-delta), and a probe is added to fine. The phase at ref rise j
// is captured on ref's fall and seen at rise j+1; probe(cnt) reaches fine at the rise
// where cnt is read. Each segment is followed by one cycle of zero probe before its
// phase is read: a code reaches the ring a few ns after ref's rise, after the TDC has
// read that rise, so a read at the segment's last edge would miss that tail (a bias of
// several per cent, seen in the bench with a 3 ns DAC); after the gap all of it is in.
//   Step 1 (sizing): +2 for 2 cycles, gap, -2 for 2, gap: phases p0, p1, p2 at its start,
//     middle and end; D1 = p0 - 2 p1 + p2 = 8 G (a linear drift cancels). acc is then nudged
//     by the drift measured at entry, slope/64 codes a cycle over two 8-read windows, which
//     is slope/(8 D1) LSB. (The drift over step 1 alone, (p2 - p0)/6, is read to one code
//     in six cycles: up to 0.3 code a cycle went unseen and saturated step 2.) On the same
//     edge a one-cycle probe of 8 p2/D1 LSB returns the phase to code 16: step 1's own drift
//     left step 2 starting up to 4 codes off, with a swing of 8..10 codes and +-16 to spend.
//   Step 2: P = m*D from D1, so that the swing a = G*P is about 10 codes (the TDC reads
//     +-16; the rest is room for drift during step 2), with m <= 2, D = P/2 <= 15 and D
//     inside 0..255 around acc (a short m costs no precision: the swing sets it, and a
//     code reaches the ring within 5 ns). Segments +D for m cycles, -D for 2m, +D for 2m,
//     -D for 2m, +D for m, each with its gap: the phase swings to -a, +a, -a, +a and
//     back, and from the phases p0..p5 at the turns
//         A = p0 - 2 p1 + 2 p2 - 2 p3 + 2 p4 - p5 = 8 G P   (gaps leave one cycle of drift)
//     1/G = 8P/A and Kp = g_tgt/G. A is about 80 codes: the quantisation of six reads
//     leaves a few per cent (two swings, not one: one left the x2 gear of some bench
//     corners just above g = 0.35). A read at |e| >= 15 (saturated) ends CAL with ok = 0:
//     the sequencer then runs TRACK on the preset gain and sets cal_fail. (A second CAL
//     after one more ACQUIRE cost 1.5 to 1.9 us in the transistor loop at tt and failed
//     on the same open-loop drift; retrying step 2 in place at half P failed 0.4 us later.)
// Phases are registered as read; the arithmetic runs on the next edge from registers
// only (no path from the TDC's fall-edge flop through a divider).
// Length: (2*2 + 6) + (8m + 9) cycles, 35 at most (0.88 us).
module wardco_cal (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              start,        // pulse: begin (the loop filter is in HOLD from now)
  input  logic signed [9:0] slope,        // at start: 64 x the entry's phase slope, codes a cycle
  input  logic signed [6:0] e,
  input  logic [7:0]        g_tgt,        // target loop gain, Q.8 (40 = 0.156)
  input  logic [7:0]        acc_int,      // the held code: the probe stays inside 0..255
  output logic signed [17:0] nudge,       // Q.12, to acc (one cycle)
  output logic signed [7:0] probe,
  output logic              busy,
  output logic              done,         // pulse, with ok, kp_cal and inv_g valid
  output logic              ok,
  output logic [9:0]        kp_cal,       // Q2.8
  output logic [11:0]       inv_g,        // 1/G, fine LSB per TDC code and cycle, Q.8
  output logic [7:0]        a_meas        // last A (step 2) or D1 (step 1), for benches
);
  logic [5:0]        cnt;
  logic [1:0]        step;                // 0: sizing, 1: step 2
  logic              calc;                // the cycle after the last read of a step
  logic [3:0]        dlt;                 // probe size D
  logic [2:0]        m;                   // cycles a segment
  logic signed [6:0] p0, p1, p2, p3, p4, p5;
  logic              bad;

  function automatic logic satd(input logic signed [6:0] x);
    return (x >= 7'sd15) || (x <= -7'sd15);
  endfunction

  // segments (probe sign, cycles), each followed by one gap cycle; a phase is read two
  // edges after its gap (the phase at the rise that ends the gap):
  //   step 1: +D 1..m | gap m+1 | -D m+2..2m+1 | gap 2m+2;          reads 2, m+3, 2m+4
  //   step 2: +D 1..m | gap m+1 | -D m+2..3m+1 | gap 3m+2 | +D 3m+3..5m+2 | gap 5m+3 |
  //           -D 5m+4..7m+3 | gap 7m+4 | +D 7m+5..8m+4 | gap 8m+5;
  //           reads 2, m+3, 3m+4, 5m+5, 7m+6, 8m+7
  logic [5:0] mm, g1, g2, g3, g4, g5, rlast;
  assign mm = 6'(m);
  assign g1 = mm + 6'd1;
  assign g2 = (step == 2'd0) ? 6'd2 * mm + 6'd2 : 6'd3 * mm + 6'd2;
  assign g3 = 6'd5 * mm + 6'd3;
  assign g4 = 6'd7 * mm + 6'd4;
  assign g5 = 6'd8 * mm + 6'd5;
  assign rlast = (step == 2'd0) ? g2 + 6'd2 : g5 + 6'd2;
  logic signed [7:0] ctr;                  // one-cycle probe that returns the phase to 0
  always_comb begin
    probe = '0;
    if (busy && calc && step == 2'd0 && !bad) probe = ctr;
    if (busy && !calc && cnt >= 6'd1) begin
      if (cnt < g1)                                   probe = 8'(dlt);
      else if (cnt > g1 && cnt < g2)                  probe = -8'(dlt);
      else if (step != 2'd0 && cnt > g2 && cnt < g3)  probe = 8'(dlt);
      else if (step != 2'd0 && cnt > g3 && cnt < g4)  probe = -8'(dlt);
      else if (step != 2'd0 && cnt > g4 && cnt < g5)  probe = 8'(dlt);
    end
  end
  logic last;
  assign last = !calc && cnt == rlast;

  // ---- arithmetic of the calc cycle, from registers
  logic signed [8:0] d1, a4;               // a4: the 8GP sum of step 2
  assign d1 = 9'(p0) - 9'(p1) - 9'(p1) + 9'(p2);
  assign a4 = 9'(p0) - 9'(p1) - 9'(p1) + 9'(p2) + 9'(p2) - 9'(p3) - 9'(p3) + 9'(p4) + 9'(p4) - 9'(p5);
  logic signed [6:0] d1n;                  // D1 as a narrow divisor (1..63)
  assign d1n = (d1 > 9'sd63) ? 7'sd63 : (d1 < 9'sd1) ? 7'sd1 : 7'(d1);

  // step 2 sizing: P = 80/(D1 + 2) (a swing of 10 codes at the largest G the reading
  // allows, at most 30), D = P/2 (at least 1) limited to 15 and to the room around acc,
  // m = min(2, P/D)
  logic [7:0] room;
  assign room = (acc_int < 8'd128) ? acc_int : 8'd255 - acc_int;
  logic [6:0] p_in, p_sz, d_sz7, m_q;
  logic [3:0] d_sz;
  logic [2:0] m_sz;
  always_comb begin
    p_in = (d1 <= 0) ? 7'd45 : 7'(7'd80 / (7'(d1n) + 7'd2));
    p_sz = (p_in > 7'd30) ? 7'd30 : (p_in < 7'd2) ? 7'd2 : p_in;
    d_sz7 = p_sz >> 1;
    if (d_sz7 > 7'd15) d_sz7 = 7'd15;
    if ({1'b0, d_sz7} > room) d_sz7 = (room == 8'd0) ? 7'd1 : room[6:0];
    if (d_sz7 < 7'd1) d_sz7 = 7'd1;
    d_sz = d_sz7[3:0];
    m_q  = p_sz / d_sz7;
    m_sz = (m_q > 7'd2) ? 3'd2 : (m_q < 7'd1) ? 3'd1 : m_q[2:0];
  end

  // centring: p2/G = 8 p2/D1 LSB for one cycle, so step 2 swings about code 16
  logic signed [9:0] cnum, cq;
  always_comb begin
    cnum = 10'(p2) * 10'sd8;                           // a positive probe makes div earlier
    /* verilator lint_off WIDTHEXPAND */
    cq   = (d1 > 0) ? cnum / 10'(d1n) : 10'sd0;
    /* verilator lint_on WIDTHEXPAND */
    ctr  = (cq > 10'sd15) ? 8'sd15 : (cq < -10'sd15) ? -8'sd15 : 8'(cq);
  end

  // entry drift: slope/(8 D1) LSB, Q.12 via Q.6, held to +-1 LSB because D1 is read to a
  // code: at G = 0.3 (D1 about 2) a drift of 0.9 LSB came out as 2
  logic signed [13:0] nd6, nnum;
  logic signed [9:0]  slope_q;
  logic signed [17:0] nd;
  always_comb begin
    nnum = 14'(slope_q) * 14'sd8;
    /* verilator lint_off WIDTHEXPAND */        // a narrow divisor on purpose (divider area)
    nd6  = (d1 > 0) ? nnum / d1n : 14'sd0;
    /* verilator lint_on WIDTHEXPAND */
    nd  = 18'(nd6) <<< 6;
    if (nd > 18'sd4096)  nd = 18'sd4096;
    if (nd < -18'sd4096) nd = -18'sd4096;
  end

  // 1/G = 8P/A (Q.8), Kp = g_tgt/G
  logic [16:0] ig, inum;
  logic [7:0]  a4n;                        // A as a narrow divisor (1..255)
  logic [19:0] kq;
  always_comb begin
    a4n  = (a4 > 9'sd255) ? 8'd255 : (a4 < 9'sd1) ? 8'd1 : 8'(a4);
    inum = 17'(6'(m) * 6'(dlt)) * 17'd2048 + 17'(a4n >> 1);
    /* verilator lint_off WIDTHEXPAND */
    ig   = (a4 > 0) ? inum / a4n : 17'd0;
    /* verilator lint_on WIDTHEXPAND */
    if (ig > 17'd4095) ig = 17'd4095;
    kq = (20'(g_tgt) * 20'(ig) + 20'd128) >> 8;
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0; done <= 1'b0; ok <= 1'b0; kp_cal <= '0; inv_g <= '0; a_meas <= '0;
      cnt <= '0; step <= '0; calc <= 1'b0; dlt <= 4'd2; m <= 3'd2;
      p0 <= '0; p1 <= '0; p2 <= '0; p3 <= '0; p4 <= '0; p5 <= '0; bad <= 1'b0; nudge <= '0;
      slope_q <= '0;
    end else begin
      done  <= 1'b0;
      nudge <= '0;
      if (start) begin
        slope_q <= slope;
        busy <= 1'b1; cnt <= '0; step <= '0; calc <= 1'b0; dlt <= 4'd2; m <= 3'd2;
        bad <= 1'b0; ok <= 1'b0;
      end else if (busy && !calc) begin
        cnt <= cnt + 6'd1;
        if (cnt == 6'd2)      begin p0 <= e; bad <= satd(e); end
        if (cnt == g1 + 6'd2) begin p1 <= e; bad <= bad | satd(e); end
        if (cnt == g2 + 6'd2) begin p2 <= e; bad <= bad | satd(e); end
        if (step != 2'd0) begin
          if (cnt == g3 + 6'd2) begin p3 <= e; bad <= bad | satd(e); end
          if (cnt == g4 + 6'd2) begin p4 <= e; bad <= bad | satd(e); end
          if (cnt == g5 + 6'd2) begin p5 <= e; bad <= bad | satd(e); end
        end
        if (last) calc <= 1'b1;
      end else if (busy) begin                     // calc
        calc <= 1'b0;
        cnt  <= '0;
        bad  <= 1'b0;
        if (step == 2'd0) begin
          a_meas <= 8'(d1);
          if (bad) begin busy <= 1'b0; done <= 1'b1; ok <= 1'b0; end
          else begin step <= 2'd1; dlt <= d_sz; m <= m_sz; nudge <= nd; end
        end else if (!bad && a4 > 0) begin
          a_meas <= 8'(a4);
          busy   <= 1'b0; done <= 1'b1; ok <= 1'b1;
          inv_g  <= ig[11:0];
          kp_cal <= (kq > 20'd511) ? 10'd511 : (kq < 20'd4) ? 10'd4 : kq[9:0];
        end else begin
          busy <= 1'b0; done <= 1'b1; ok <= 1'b0;
        end
      end
    end
endmodule
