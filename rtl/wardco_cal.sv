`timescale 1ns/1ps
// ============================================================================
// wardco_cal.sv  closed-loop loop-gain measurement, Kp for g_tgt
// ============================================================================
// G is the TDC codes one fine LSB moves the phase in one reference cycle, so g = Kp*G and
// Kp = g_tgt/G. The loop keeps running; a probe of +-P is added to the word in segments of
// L words, signed by the Thue-Morse sequence a = + - - + - + + -. With W_i the sum of the
// words applied in segment i (fine + dith, the loop's own correction included) and phi_i the
// phase at the segment's start,
//     sum a_i (phi_i+1 - phi_i) = -G sum a_i W_i + G sum a_i C_i
// where C_i is the drift's share. Thue-Morse of length 2^k is orthogonal to polynomials of
// degree below k, so a constant, a ramp and (in step 2) a parabola of drift drop out, and
//     G = -num/den,  num = sum b_i phi_i,  b_i = a_i-1 - a_i,  den = sum a_i W_i.
// The last word of every segment is held (no probe, no proportional term): a code reaches
// the ring several ns after ref's rise, and the part of it that lands in the next cycle is
// then the plain acc on both sides of a boundary, which the sums cancel.
//   step 1: 4 segments of 2 words, P = Kp/16 (1..15), a swing of 16 g codes by the preset's
//           g (sizing, and the estimate kept if step 2 fails)
//   step 2: 8 segments of 2 words, P = 7 den1/|num1| (1..31), a swing of about 7 codes
// A read at |e| >= 15 marks the step upset (a step in frequency, not a gain); the sequencer
// then measures again after ACQUIRE. Divisions and the product are serial.
module wardco_cal (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              start,        // pulse: begin (the loop filter runs from now)
  input  logic              abort,
  input  logic signed [6:0] e,
  input  logic [7:0]        fine_now,     // the word applied this cycle
  input  logic              dith_now,
  input  logic [7:0]        g_tgt,        // target loop gain, Q.8 (40 = 0.156)
  input  logic [7:0]        acc_int,
  input  logic [9:0]        kp_acq,       // the loop's Kp, g = 0.14..0.35 by the preset
  output logic signed [7:0] probe,
  output logic              hold,         // this word without the proportional term
  output logic              busy,
  output logic              done,         // pulse, with ok, est, upset, kp_cal and inv_g valid
  output logic              ok,           // step 2's G, inside 0.2..4
  output logic              est,          // ok = 0, kp_cal and inv_g from step 1's G
  output logic              upset,        // a saturated read during a step
  output logic [9:0]        kp_cal,       // Q2.8
  output logic [11:0]       inv_g         // 1/G, fine LSB per TDC code and cycle, Q.8
);
  localparam int L  = 2;                  // words a segment, the last held

  typedef enum logic [2:0] {IDLE, MEAS, CHK, SIZE, DIV, MUL, FIN} ph_t;
  ph_t ph;

  // ---------------------------------------------------------------- probe pattern
  logic              second, pre, meas_on;
  logic [3:0]        seg, nseg;
  logic [1:0]        pos;
  logic [4:0]        p_sz, p1;
  assign p1 = (kp_acq[9:4] == 6'd0) ? 5'd1 : (kp_acq[9:4] > 6'd15) ? 5'd15 : 5'(kp_acq[7:4]);
  logic              upset_q;
  assign nseg = second ? 4'd8 : 4'd4;

  function automatic logic tm_neg(input logic [3:0] i);   // Thue-Morse sign, i < 8
    return ^i[2:0];
  endfunction

  always_comb begin
    probe = '0;
    hold  = 1'b0;
    if (ph == MEAS && meas_on) begin
      if (pre) hold = 1'b1;
      else if (seg < nseg) begin
        if (pos == 2'(L - 1)) hold = 1'b1;
        else probe = tm_neg(seg) ? -8'({3'd0, p_sz}) : 8'({3'd0, p_sz});
      end
    end
  end

  // ---------------------------------------------------------------- sums
  // tag: the word registered into fine at the last edge, seen now at fine_now; e now is
  // the phase before that word
  logic              t_valid;
  logic [3:0]        t_seg;
  logic [1:0]        t_pos;
  logic [7:0]        ref_w;
  logic signed [13:0] den, den1;
  logic signed [9:0]  num, num1;
  logic signed [9:0]  dev;
  logic signed [9:0]  e2;
  logic               a_neg, a_in, b_in;
  logic signed [2:0]  b;
  assign dev   = $signed({1'b0, fine_now}) + $signed({9'd0, dith_now}) - $signed({2'b0, ref_w});
  assign a_in  = t_seg < nseg;
  assign a_neg = tm_neg(t_seg);
  // b_i = a_i-1 - a_i, with a = 0 outside the pattern
  always_comb begin
    logic signed [2:0] ap, ac;
    ap = (t_seg == 4'd0) ? 3'sd0 : (tm_neg(t_seg - 4'd1) ? -3'sd1 : 3'sd1);
    ac = !a_in ? 3'sd0 : (a_neg ? -3'sd1 : 3'sd1);
    b  = ap - ac;
  end
  assign b_in = t_valid && t_pos == 2'd0;
  assign e2   = 10'(e) <<< 1;

  // ---------------------------------------------------------------- serial divide, product
  // q = x/d to qb bits (saturated), one bit a cycle; then g_tgt*q, two bits of g_tgt a cycle
  logic [21:0] xs;
  logic [9:0]  rem, dv;
  logic [10:0] rem_sh;
  logic [3:0]  dcnt;
  logic [11:0] qv;
  logic [19:0] prod, mcand;
  logic [7:0]  gsh;
  logic        for_p;                     // this division sizes step 2
  logic        use2;                      // this result is step 2's
  logic        q_bit;
  assign rem_sh = {rem, xs[21]};
  assign q_bit  = rem_sh >= {1'b0, dv};

  logic [9:0]  an, an1;
  assign an  = num[9]  ? 10'(-num)  : 10'(num);
  assign an1 = num1[9] ? 10'(-num1) : 10'(num1);

  // 1/G in Q.8 from a step's sums, rounded
  function automatic logic [21:0] inv_x(input logic signed [13:0] d, input logic [9:0] a);
    return (22'(d) << 8) + 22'(a >> 1);
  endfunction

  // one loader: step 2's size (x = 7 den + |num|/2 by |num|, 5 bits), or 1/G from step 2's sums
  // or step 1's (x = 256 den + |num|/2 by |num|, 11 bits); x >> qb >= d saturates
  logic        ld_p, ld_s2;
  logic [13:0] ld_den;
  logic [9:0]  ld_d;
  logic [21:0] ld_x, ld_hi;
  logic [11:0] ld_sat;
  assign ld_p  = ph == CHK && !second;
  assign ld_s2 = ph == CHK && second && !upset_q && num < 0 && den > 0;
  always_comb begin
    ld_den = ld_s2 ? 14'(den) : 14'(den1);
    ld_d   = (ld_p || ld_s2) ? an : an1;
    ld_x   = ld_p ? 22'(den) * 22'd7 + 22'(an >> 1) : inv_x(ld_den, ld_d);
    ld_hi  = ld_p ? ld_x >> 5 : ld_x >> 11;
    ld_sat = ld_p ? 12'd31 : 12'd2047;
  end

  task automatic div_load();
    for_p <= ld_p;
    if (ld_hi >= 22'(ld_d)) begin
      qv <= ld_sat;
      if (ld_p) ph <= SIZE; else ph <= MUL;
      prod <= '0; mcand <= 20'(ld_sat); gsh <= g_tgt;
    end else begin
      rem  <= 10'(ld_hi);
      xs   <= ld_p ? ld_x << 17 : ld_x << 11;
      dv   <= ld_d;
      dcnt <= ld_p ? 4'd5 : 4'd11;
      qv   <= '0;
      ph   <= DIV;
    end
  endtask

  task automatic finish(input logic k, input logic s1);
    busy <= 1'b0; done <= 1'b1; ok <= k; est <= s1; ph <= IDLE;
  endtask

  logic [19:0] kq;
  logic        g_in;                      // 1/G inside 64..1280: G inside 0.2..4
  assign kq   = (prod + 20'd128) >> 8;
  assign g_in = qv >= 12'd64 && qv <= 12'd1280;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ph <= IDLE; busy <= 1'b0; done <= 1'b0; ok <= 1'b0; est <= 1'b0; upset <= 1'b0;
      kp_cal <= '0; inv_g <= '0; second <= 1'b0; pre <= 1'b0; meas_on <= 1'b0;
      seg <= '0; pos <= '0; p_sz <= 5'd1; upset_q <= 1'b0; t_valid <= 1'b0; t_seg <= '0; t_pos <= '0;
      ref_w <= '0; den <= '0; num <= '0; den1 <= '0; num1 <= '0;
      xs <= '0; rem <= '0; dv <= '0; dcnt <= '0; prod <= '0; mcand <= '0; gsh <= '0; for_p <= 1'b0;
      use2 <= 1'b0; qv <= '0;
    end else begin
      done    <= 1'b0;
      t_valid <= 1'b0;
      if (abort) begin
        ph <= IDLE; busy <= 1'b0; meas_on <= 1'b0;
      end else if (start) begin
        ph <= MEAS; busy <= 1'b1; ok <= 1'b0; est <= 1'b0; upset <= 1'b0;
        second <= 1'b0; pre <= 1'b1; meas_on <= 1'b1; seg <= '0; pos <= '0; p_sz <= p1;
        upset_q <= 1'b0; den <= '0; num <= '0; ref_w <= acc_int;
      end else case (ph)
        // ---- a step: words out, sums in
        MEAS: begin
          if (meas_on) begin
            t_valid <= !pre;
            t_seg   <= seg;
            t_pos   <= pos;
            if (pre) pre <= 1'b0;
            else if (seg == nseg) meas_on <= 1'b0;
            else if (pos == 2'(L - 1)) begin pos <= '0; seg <= seg + 4'd1; end
            else pos <= pos + 2'd1;
          end
          if (t_valid) begin
            if (e >= 7'sd15 || e <= -7'sd15) upset_q <= 1'b1;
            if (a_in) den <= a_neg ? den - 14'(dev) : den + 14'(dev);
            if (b_in) case (b)
              3'sd2:   num <= num + e2;
              -3'sd2:  num <= num - e2;
              3'sd1:   num <= num + 10'(e);
              -3'sd1:  num <= num - 10'(e);
              default: ;
            endcase
            if (t_seg == nseg) ph <= CHK;
          end
        end

        // ---- a step's sums complete
        CHK: begin
          upset <= upset_q;
          if (!second) begin
            if (upset_q || num >= 0 || den <= 0) finish(1'b0, 1'b0);
            else begin
              num1 <= num; den1 <= den;
              div_load();
            end
          end else begin
            use2 <= ld_s2;
            div_load();
          end
        end

        DIV: begin
          rem  <= q_bit ? 10'(rem_sh - {1'b0, dv}) : rem_sh[9:0];
          xs   <= xs << 1;
          qv   <= {qv[10:0], q_bit};
          dcnt <= dcnt - 4'd1;
          if (dcnt == 4'd1) begin
            if (for_p) ph <= SIZE; else ph <= MUL;
            prod <= '0; mcand <= 20'({qv[10:0], q_bit}); gsh <= g_tgt;
          end
        end

        // ---- step 2 sized: start it
        SIZE: begin
          p_sz <= (qv == 12'd0) ? 5'd1 : qv[4:0];
          ph <= MEAS; second <= 1'b1; pre <= 1'b1; meas_on <= 1'b1; seg <= '0; pos <= '0;
          upset_q <= 1'b0; den <= '0; num <= '0; ref_w <= acc_int;
        end

        MUL: begin
          prod  <= prod + (gsh[0] ? mcand : 20'd0) + (gsh[1] ? mcand << 1 : 20'd0);
          mcand <= mcand << 2;
          gsh   <= gsh >> 2;
          if (gsh[7:2] == 6'd0) ph <= FIN;
        end

        // ---- result: step 2's inside 0.2..4, else step 1's as an estimate
        FIN: begin
          inv_g  <= qv;
          kp_cal <= (kq > 20'd511) ? 10'd511 : (kq < 20'd4) ? 10'd4 : kq[9:0];
          if (use2 && g_in) finish(1'b1, 1'b0);
          else if (use2) begin
            use2 <= 1'b0;
            div_load();
          end else finish(1'b0, g_in);
        end
        default: ;
      endcase
    end
endmodule
