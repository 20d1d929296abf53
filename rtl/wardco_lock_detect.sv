`timescale 1ns/1ps
// wardco_lock_detect: run lengths of the phase error.
//
// good: consecutive |e| <= 2 (lock is good >= 32, the gear shift uses good >= 16,
//       CAL's entry good >= 8); bad: consecutive |e| >= 8 (loss of lock is bad >= 4).
// Both count only while `active` (loop closed and e valid) and clear otherwise. bad also
// waits for `arm`: the saturated reads of a restart's allowance are its own offset, and
// counting them sent an exit still slewing in to RECOUNT on the first unsaturated read.
module wardco_lock_detect (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              active,
  input  logic              arm,        // the restart's allowance is over
  input  logic signed [6:0] e,
  output logic [5:0]        good,     // saturates at 63
  output logic [2:0]        bad,      // saturates at 7
  output logic              e_small,    // |e| <= 2 this cycle
  output logic              e_large     // |e| >= 8 this cycle
);
  logic [6:0] mag;
  assign mag   = e[6] ? 7'(-e) : 7'(e);
  assign e_small = mag <= 7'd2;
  assign e_large = mag >= 7'd8;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      good <= '0;
      bad  <= '0;
    end else if (!active) begin
      good <= '0;
      bad  <= '0;
    end else begin
      good <= e_small ? (good == 6'd63 ? good : good + 6'd1) : 6'd0;
      bad  <= (e_large && arm) ? (bad == 3'd7 ? bad : bad + 3'd1) : 3'd0;
    end
endmodule
