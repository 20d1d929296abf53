`timescale 1ns/1ps
// wardco_search: frequency search by counting DCO cycles in windows of W ref cycles (F3).
//
// A window: the divider is stopped (div_en = 0) and its state s0 and the div-rise count
// r0 are read while static; div_en = 1 for exactly W ref cycles; div_en = 0 again and,
// one ref cycle later (the divider's gate synchroniser needs 2 DCO cycles), s1 and r1
// are read while static. The DCO cycles in the window are
//     C = N*(r1 - r0) + s1 - s0            (the divider counts s = 0..N-1 and rises on the wrap)
// to one DCO cycle, a resolution of 1/(N*W) (f_ref/W in frequency). At lock the DCO
// makes N*W cycles per W ref cycles, so the target is T = N*W.
// A trial is: set the codes, wait `settle` cycles (DAC; byp = 1 keeps the RC filter
// shorted), count W cycles, read 1 cycle: settle + W + 1 ref cycles.
//   Band: binary search at fine = band_fine (W = 8): the largest band whose code
//         band_fine is not above the target: the target then lies at band_fine..band_fine
//         + spacing in that band; band_fine = 32 (register) keeps it inside 8..247 for a
//         spacing up to 205 LSB (20 % overlap) with the count error of W = 8 included
//         (case 3; the bench checks every band boundary).
//   Fine: two trials of W = 16 at fine 128 and at 64 or 192 (the half the first one
//         points to); their count step dC64 is the DCO's slope. From the nearer of the two,
//         fine_e = c + (T - C)*64/dC64. A last trial of W = 32 at fine_e, and the count is
//         used as a number: fine = fine_e + (T - C3)*32/dC64, a few LSB from the target
//         (+-1 count is +-f_ref/32, 5 LSB at 250 kHz/LSB); the aligned restart then puts
//         the phase inside the TDC's range, and ACQUIRE takes the rest (F3). (A last window
//         of W = 64 halved that error but cost 0.8 us more than ACQUIRE saved, in the bench.)
//   Fine alone (a warm start without a Kp): the fine trials at the warm band, the first at
//         the warm code f1 and the second 64 LSB from it, towards the target where the
//         range allows; the count nearer the target gives fine_e. The slope and the preset
//         are then measured as after a whole search. (The search's own fine trials are this
//         with f1 = 128.)
//   If the result lies within 16 LSB of a rail (the band search's count error put the
//   target at the band's edge) the fine search runs once more in the next band; the two
//   results give the band spacing by count (+-10 LSB: a first value only, see wardco_seq).
//   Recount (standby exit, case 1): one window of W = 16 at the present codes; rc_dc =
//   T - C for the sequencer to correct acc.
// With W = 8 and settle = 2: 4 band trials of 11 cycles, fine trials of 19, 19, 35:
// 117 ref cycles (2.9 us) without the rerun; windows scale by 2^wshift (register).
module wardco_search (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,        // pulse: full search
  input  logic        recount,      // pulse: one window at the present codes
  input  logic        start_fine,   // pulse: the fine trials alone, at fine_band from fine_code
  input  logic [3:0]  fine_band,
  input  logic [7:0]  fine_code,
  input  logic        abort,
  input  logic [3:0]  n,
  input  logic [1:0]  wshift,
  input  logic [2:0]  settle,
  input  logic [7:0]  band_fine,
  input  logic [3:0]  cur_band,
  input  logic [7:0]  cur_fine,
  input  logic [9:0]  rises,        // div-domain count, read only while div_en has been 0
  input  logic [3:0]  state,        // divider state, static while div_en = 0 (F3)
  output logic [3:0]  band_s,
  output logic [7:0]  fine_s,
  output logic        div_en,
  output logic        busy,
  output logic        done,         // pulse: band_s, fine_s final
  output logic        rc_done,      // pulse: rc_dc valid
  output logic signed [11:0] rc_dc, // T - C of the recount window
  output logic [7:0]  dc64,         // count step per 64 fine LSB at W = 16
  output logic [15:0] inv_dc,       // 64/dC64 (fine LSB per count at W = 16), Q.8
  output logic [9:0]  kp_pre,       // ACQUIRE Kp from inv_dc, Q2.8
  output logic [8:0]  spacing_meas, // band spacing in LSB (valid when spacing_ok)
  output logic        spacing_ok,
  output logic        rd,           // pulse: a window was read (benches)
  output logic [11:0] rd_count,     // C of that window
  output logic [11:0] rd_target     // T of that window
);
  typedef enum logic [1:0] {IDLE, SETTLE, OPEN, READ} phase_t;
  typedef enum logic [1:0] {K_BAND, K_FINE, K_RC} kind_t;
  phase_t      ph;
  kind_t       kind;
  logic [2:0]  idx;                 // band: 3..0; fine: 2..0 (trials 1..3)
  logic [8:0]  timer;
  logic [3:0]  s0;
  logic [9:0]  r0;
  logic        rerun;               // the fine search runs a second time
  logic [7:0]  fine_first;          // result in the first band (for the spacing)
  logic [3:0]  band_first;
  logic signed [14:0] c1;           // count at f1 (W = 16)
  logic [7:0]  f1;                  // code of the first fine trial: 128, or the warm code
  logic [7:0]  fe;                  // fine_e, the code of the last trial

  // window length of the present trial, 2^w_log
  logic [3:0] w_log;
  logic [8:0] w;
  always_comb begin
    case (kind)
      K_BAND:  w_log = 4'd3;
      K_FINE:  w_log = (idx == 3'd0) ? 4'd5 : 4'd4;
      default: w_log = 4'd4;
    endcase
    w_log = w_log + 4'(wshift);
    w     = 9'd1 << w_log;
  end

  logic [9:0]         dr;
  logic signed [14:0] cnt, tgt;
  assign dr  = rises - r0;
  assign cnt = 15'(n) * 15'(dr) + 15'(state) - 15'(s0);
  assign tgt = 15'(n) << w_log;
  logic keep, up64;
  assign keep = cnt <= tgt;          // not above the target: this bit stays
  // trial 2 lies 64 LSB from f1, towards the target unless that leaves 0..255
  assign up64 = (f1 > 8'd191) ? 1'b0 : (f1 < 8'd64) ? 1'b1 : keep;

  // One divider, shared: by dC64 for fine_e after trial 2 (the nearer count's error x 64)
  // and for the final code after trial 3 (the error x 32, as W = 32). Errors beyond +-127
  // counts are clipped. Both results are clamped further on (fine_e to 0..255 from a base
  // of 0..255, the last step to +-24), so a quotient is kept to 9 bits and saturates at
  // 511 with the clamps' results unchanged.
  localparam int QB = 9;
  logic signed [14:0] dcu, e1, e2, en;
  logic signed [15:0] num, quo;
  logic [5:0]         den;
  logic [12:0]        num_mag;
  logic [QB-1:0]      q_mag;
  logic [6:0]         rem;
  logic signed [14:0] dn, fe_n, ff, dcode;
  logic               use2;
  function automatic logic signed [14:0] clip127(input logic signed [14:0] x);
    return (x > 15'sd127) ? 15'sd127 : (x < -15'sd127) ? -15'sd127 : x;
  endfunction
  always_comb begin
    dcu  = (kind == K_FINE && idx == 3'd1) ? ((cnt > c1) ? cnt - c1 : c1 - cnt) : 15'(dc64);
    den  = (dcu < 15'sd1) ? 6'd1 : (dcu > 15'sd63) ? 6'd63 : 6'(dcu);
    e1   = clip127(tgt - c1);                           // counts to go from f1
    e2   = clip127(tgt - cnt);                          // from the present code
    use2 = ((e2 < 0) ? -e2 : e2) < ((e1 < 0) ? -e1 : e1);
    en   = use2 ? e2 : e1;
    num  = (kind == K_FINE && idx == 3'd1) ? 16'(en) <<< 6 : 16'(e2) <<< 5;
    num_mag = num[15] ? 13'(-num) : 13'(num);

    // restoring division, truncated toward zero as the signed quotient
    rem = 7'(num_mag >> QB);
    if (rem >= 7'(den)) q_mag = '1;
    else begin
      for (int i = QB - 1; i >= 0; i--) begin
        rem = {rem[5:0], num_mag[i]};
        q_mag[i] = rem >= 7'(den);
        if (q_mag[i]) rem = rem - 7'(den);
      end
    end
    quo  = num[15] ? -16'(q_mag) : 16'(q_mag);
    // fine_e after trial 2
    dn   = $signed({7'd0, use2 ? fine_s : f1}) + 15'(quo);
    fe_n = (dn < 0) ? 15'sd0 : (dn > 15'sd255) ? 15'sd255 : dn;
    // final: the last count as a number, +-24 LSB at most
    dcode = 15'(quo);
    if (dcode > 15'sd24)  dcode = 15'sd24;
    if (dcode < -15'sd24) dcode = -15'sd24;
    ff = $signed({7'd0, fe}) + dcode;
    if (ff < 0) ff = '0;
    if (ff > 15'sd255) ff = 15'sd255;
  end
  logic signed [14:0] fest;
  assign fest = ff;

  // ------------------------------------------------------------------ slope and ACQUIRE preset
  // After trial 2 the serial unit forms inv_dc = 16384/dC64, then the ACQUIRE preset from
  // it, while trial 3 counts: both are registered 34 cycles after the read of trial 2, and
  // done follows that read by at least 34 cycles (settle 0 or 1, W = 32). The preset:
  // inv_dc gives K_fine/f_out, so only tau is assumed, at its fastest corner (12.7 ps), and
  // Kp = ACQ_K*N*inv_dc/2^16 makes g = 0.28 there, so a 20 % slope error stays under
  // g = 0.35, and g = 0.14 at tau = 25 ps. A fixed N-scaled preset, which must hold
  // g <= 0.35 at G = 2.7, gave g = 0.04..0.08 at G = 0.3 (ss) and ACQUIRE missed CAL's entry.
  localparam logic [7:0] ACQ_K = 8'd149;
  logic        ar_start, ar_div, ar_busy, ar_done, ar_kp;
  logic [15:0] ar_x, ar_y, ar_q;
  logic [31:0] ar_p;
  assign ar_y = ar_kp ? inv_dc : 16'(dc64);
  wardco_arith #(.W(16)) u_arith (
    .ref_clk, .rst_n, .start(ar_start), .divide(ar_div), .x(ar_x), .y(ar_y),
    .busy(ar_busy), .done(ar_done), .product(ar_p), .quotient(ar_q));
  always_comb begin
    ar_start = 1'b0; ar_div = 1'b1; ar_x = 16'd16384;
    if (!abort && !start && !recount && !start_fine && ph == READ && kind == K_FINE && idx == 3'd1)
      ar_start = 1'b1;
    else if (ar_done && !ar_kp) begin
      ar_start = 1'b1; ar_div = 1'b0; ar_x = 16'(n) * 16'(ACQ_K);
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ar_kp <= 1'b0; inv_dc <= 16'd2731; kp_pre <= '0;
    end else begin
      if (ar_start) ar_kp <= !ar_div;
      if (ar_done && !ar_kp) inv_dc <= (ar_q > 16'd16383) ? 16'd16383 : ar_q;
      if (ar_done && ar_kp)
        kp_pre <= (ar_p[31:16] > 16'd1023) ? 10'd1023 : (ar_p[31:16] < 16'd4) ? 10'd4 : ar_p[25:16];
    end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ph <= IDLE; kind <= K_BAND; idx <= '0; timer <= '0; s0 <= '0; r0 <= '0;
      band_s <= '0; fine_s <= 8'd128; f1 <= 8'd128; div_en <= 1'b0; busy <= 1'b0; done <= 1'b0; fe <= 8'd128;
      rc_done <= 1'b0; rc_dc <= '0; dc64 <= 8'd6; rerun <= 1'b0; fine_first <= '0;
      band_first <= '0; c1 <= '0; spacing_meas <= '0; spacing_ok <= 1'b0;
      rd <= 1'b0; rd_count <= '0; rd_target <= '0;
    end else begin
      done <= 1'b0; rc_done <= 1'b0; rd <= 1'b0;
      if (abort) begin
        ph <= IDLE; busy <= 1'b0; div_en <= 1'b0;
      end else if (start) begin
        ph <= SETTLE; busy <= 1'b1; div_en <= 1'b0; timer <= 9'(settle);
        kind <= K_BAND; idx <= 3'd3; band_s <= 4'b1000; fine_s <= band_fine; rerun <= 1'b0;
      end else if (start_fine) begin
        ph <= SETTLE; busy <= 1'b1; div_en <= 1'b0; timer <= 9'(settle);
        kind <= K_FINE; idx <= 3'd2; band_s <= fine_band; fine_s <= fine_code; f1 <= fine_code;
        rerun <= 1'b0;
      end else if (recount) begin
        ph <= SETTLE; busy <= 1'b1; div_en <= 1'b0; timer <= 9'd1;
        kind <= K_RC; idx <= '0; band_s <= cur_band; fine_s <= cur_fine;
      end else case (ph)
        SETTLE: begin
                if (timer <= 9'd1) begin
                  ph <= OPEN; div_en <= 1'b1; s0 <= state; r0 <= rises; timer <= w;
                end else timer <= timer - 9'd1;
                end
        OPEN:   if (timer <= 9'd1) begin ph <= READ; div_en <= 1'b0; end
                else timer <= timer - 9'd1;
        READ: begin
          rd <= 1'b1; rd_count <= cnt[11:0]; rd_target <= tgt[11:0];
          ph <= SETTLE; timer <= 9'(settle);
          case (kind)
            K_BAND: begin
              logic [3:0] b;
              b = keep ? band_s : band_s & ~(4'b0001 << idx);
              if (idx != 3'd0) begin
                band_s <= b | (4'b0001 << (idx - 3'd1)); idx <= idx - 3'd1;
              end else begin
                band_s <= b; kind <= K_FINE; idx <= 3'd2; fine_s <= 8'd128; f1 <= 8'd128;
              end
            end
            K_FINE: begin
              if (idx == 3'd2) begin                       // trial 1 at f1
                c1 <= cnt; fine_s <= up64 ? f1 + 8'd64 : f1 - 8'd64; idx <= 3'd1;
              end else if (idx == 3'd1) begin              // trial 2: slope, fine_e
                dc64 <= 8'(den);
                fe <= fe_n[7:0]; fine_s <= fe_n[7:0]; idx <= 3'd0;
              end else if (!rerun && fest < 15'sd16 && band_s != 4'd0) begin
                rerun <= 1'b1; fine_first <= fest[7:0]; band_first <= band_s;
                band_s <= band_s - 4'd1; idx <= 3'd2; fine_s <= 8'd128; f1 <= 8'd128;
              end else if (!rerun && fest > 15'sd239 && band_s != 4'd15) begin
                rerun <= 1'b1; fine_first <= fest[7:0]; band_first <= band_s;
                band_s <= band_s + 4'd1; idx <= 3'd2; fine_s <= 8'd128; f1 <= 8'd128;
              end else begin
                fine_s <= (fest < 15'sd8) ? 8'd8 : (fest > 15'sd247) ? 8'd247 : fest[7:0];
                ph <= IDLE; busy <= 1'b0; done <= 1'b1;
                if (rerun) begin
                  spacing_ok   <= 1'b1;
                  spacing_meas <= (band_s > band_first) ? 9'(fine_first) - 9'(fest[7:0])
                                                        : 9'(fest[7:0]) - 9'(fine_first);
                end
              end
            end
            default: begin                 // K_RC
              rc_dc <= 12'(tgt - cnt); rc_done <= 1'b1; ph <= IDLE; busy <= 1'b0; div_en <= 1'b0;
            end
          endcase
        end
        default: ;
      endcase
    end
endmodule
