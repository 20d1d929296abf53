`timescale 1ns/1ps
// ============================================================================
// wardco_loop_filter.sv  PI loop filter with sigma-delta fine word
// ============================================================================
// Kp is Q2.8 and acc Q10.12, so Kp*e read as Q.12 is Ki*e with Ki = Kp/16 (rho = 1/16).
// A saturated code (0 or 32) drives the proportional path with e = +-E_SAT, never the
// integrator: with d = 2 two such kicks are in flight when the phase enters the TDC's range,
// and g*E_SAT <= 14 codes at g = 0.35 keeps the landing inside +-16.
// fine = floor(x) and dith carries x's fraction through a first-order sigma-delta. Both are
// registered on ref's rise from the same x, so the fraction reaches the DCO with the integer
// (d = 2 for both). The products Kp*e are registered on ref's fall with the TDC code, so the
// rise path is adds and limits only.
module wardco_loop_filter (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic [5:0]        ones,        // TDC ones count before ref's fall (e = ones - 16)
  input  logic [1:0]        mode,        // 0 HOLD, 1 RUN, 2 LOAD, 3 STILL
  input  logic              freeze,      // RUN: acc not integrated
  input  logic              slew,        // RUN: saturated code kicks with e = +-E_SAT
  input  logic [9:0]        kp,          // Q2.8
  input  logic [7:0]        load_val,
  input  logic [3:0]        load_fr,     // LOAD: sixteenths added to load_val
  input  logic signed [9:0] shift,       // whole LSB added to acc
  input  logic signed [7:0] probe,       // offset on x (HOLD and RUN)
  input  logic              absorb,      // acc += clamp(Kp*e)/2
  input  logic signed [17:0] nudge,      // Q.12 added to acc
  output logic [7:0]        fine,
  output logic              dith,        // one more fine unit
  output logic [7:0]        acc_int,     // round(acc)
  output logic              at_lo,
  output logic              at_hi,
  output logic [9:0]        kp_now
);
  // ---------------------------------------------------------------- constants
  localparam logic [1:0] HOLD = 2'd0, RUN = 2'd1, LOAD = 2'd2, STILL = 2'd3;
  localparam int FB = 12;
  localparam logic signed [21:0] ACC_LO = 22'sd8   <<< FB;
  localparam logic signed [21:0] ACC_HI = 22'sd247 <<< FB;
  localparam logic signed [17:0] P_LIM  = 18'sd32  <<< 8;   // 32 LSB, Q.8
  localparam logic signed [6:0]  E_SAT  = 7'sd40;

  logic signed [21:0] acc, acc_n, acc_ld;
  logic               running;
  logic [FB-1:0]      sd;                                    // sigma-delta residue

  function automatic logic signed [17:0] clampp(input logic signed [17:0] m);
    if (m > P_LIM)       return P_LIM;
    else if (m < -P_LIM) return -P_LIM;
    else                 return m;
  endfunction

  // ---------------------------------------------------------------- products on ref's fall
  // The integrator's product is the proportional one except on a slewing saturated code,
  // where it is Kp*(+-16), a shift. The ones count is at most 32, so a saturated e is
  // exactly -16 or +16.
  logic signed [6:0]  e_f, e_p;
  logic               sat;
  logic signed [17:0] kp_e, kp_16;
  logic signed [17:0] m_new, m_old, m_i;
  assign e_f   = $signed({1'b0, ones}) - 7'sd16;
  assign sat   = ones == 6'd0 || ones >= 6'd32;
  assign e_p   = (slew && sat) ? (e_f[6] ? -E_SAT : E_SAT) : e_f;
  assign kp_e  = $signed({1'b0, kp}) * e_p;
  assign kp_16 = $signed({4'd0, kp, 4'd0});
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin m_new <= '0; m_old <= '0; m_i <= '0; end
    else begin
      m_new <= kp_e;
      m_old <= $signed({1'b0, kp_now}) * e_p;
      m_i   <= !(slew && sat) ? kp_e : e_f[6] ? -kp_16 : kp_16;
    end

  // ---------------------------------------------------------------- integrator
  logic signed [17:0] p_new, p_old;
  logic signed [21:0] ki_e, sum;
  assign p_new = clampp(m_new);
  assign p_old = clampp(m_old);
  assign ki_e  = 22'(m_i);

  always_comb begin
    sum = acc + (22'(shift) <<< FB) + 22'(nudge);
    if (absorb) sum = sum + (22'(p_old) <<< 3);
    if (mode == RUN) begin
      if (!freeze) sum = sum + ki_e;
      // gear shift: acc takes p_old - p_new so x does not step
      if (running && kp != kp_now) sum = sum + (22'(p_old - p_new) <<< 4);
    end
    if (sum < ACC_LO)      acc_n = ACC_LO;
    else if (sum > ACC_HI) acc_n = ACC_HI;
    else                   acc_n = sum;

    if (load_val < 8'd8)        acc_ld = ACC_LO;
    else if (load_val > 8'd246) acc_ld = ACC_HI;
    else                        acc_ld = ($signed({14'd0, load_val}) <<< FB) + $signed({10'd0, load_fr, 8'd0});
  end

  // ---------------------------------------------------------------- fine word and dith
  // x is Q.12 with 0..256 units of range: at x >= 256 fine = 255 with dith on; outside the
  // range the residue is held, so the modulator resumes where it stopped.
  logic signed [23:0] x;
  logic [FB:0]        sd_sum;
  logic [7:0]         fine_n;
  logic               dith_n;
  logic [FB-1:0]      sd_n;
  always_comb begin
    case (mode)
      RUN:     x = 24'(acc_n) + (24'(p_new) <<< 4) + (24'(probe) <<< FB);
      LOAD:    x = 24'(acc_ld);
      default: x = 24'(acc_n) + (24'(probe) <<< FB);
    endcase
    sd_sum = {1'b0, x[FB-1:0]} + {1'b0, sd};
    if (x < 0) begin
      fine_n = 8'd0;   dith_n = 1'b0; sd_n = sd;
    end else if (x >= (24'sd256 <<< FB)) begin
      fine_n = 8'd255; dith_n = 1'b1; sd_n = sd;
    end else begin
      fine_n = x[FB+7:FB]; dith_n = sd_sum[FB]; sd_n = sd_sum[FB-1:0];
    end
  end

  // ---------------------------------------------------------------- registers on ref's rise
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      acc     <= 22'sd128 <<< FB;
      fine    <= 8'd128;
      dith    <= 1'b0;
      sd      <= '0;
      kp_now  <= '0;
      running <= 1'b0;
    end else begin
      running <= (mode == RUN);
      kp_now  <= kp;
      if (mode != STILL) begin                               // STILL: standby, all held
        acc  <= (mode == LOAD) ? acc_ld : acc_n;
        fine <= fine_n;
        dith <= dith_n;
        sd   <= sd_n;
      end
    end

  assign acc_int = 8'((acc + 22'sd2048) >>> FB);             // acc is inside 8..247
  assign at_lo   = acc <= ACC_LO;
  assign at_hi   = acc >= ACC_HI;
endmodule
