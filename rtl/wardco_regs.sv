`timescale 1ns/1ps
// ============================================================================
// wardco_regs.sv  register port and map
// ============================================================================
// Address 0 is N. A write outside 8..15 is refused (N keeps its value) and sets the
// sticky status bit n_err (F6); n_wr pulses for each accepted write, and the
// sequencer decides what it means (before SEARCH has begun it only sets N; after that
// it closes the gate and re-enters SEARCH). Address 14 is the status: writing 1s there
// clears the sticky bits lol (bit 0) and n_err (bit 1). Address 1 is not used: a write there
// changes nothing.
module wardco_regs (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [3:0] n_cfg,
  output logic       n_wr,         // pulse: accepted write of N
  output logic       n_err,        // sticky: a refused N
  output logic       clr_lol,      // pulse
  output logic [7:0] g_tgt,        // 2: CAL's target loop gain, Q.8
  output logic [2:0] settle,       // 3[2:0]: settle cycles before a count window
  output logic [1:0] wshift,       // 3[5:4]: count windows x 2^wshift
  output logic [7:0] bias_cyc,     // 4: BIAS_WAIT cycles (8 = 0.2 us; the bias settles in 0.14 us)
  output logic       frc_band_en,  // 5[7]
  output logic       frc_fine_en,  // 5[6]
  output logic [3:0] frc_band,     // 5[3:0]
  output logic [7:0] frc_fine,     // 6
  output logic       warm_en,      // 7[7]: warm start (no band search; no search and no CAL when 9 is set)
  output logic [3:0] warm_band,    // 7[3:0]
  output logic [7:0] warm_fine,    // 8
  output logic [7:0] warm_kp,      // 9: calibrated Kp for warm start, Q.8 (0: fine trials and CAL first)
  output logic       dcc_ovr,      // 10[7]
  output logic [4:0] dcc_x,        // 10[4:0]
  output logic [7:0] dcc_wait,     // 11: ref cycles a duty decision (>= 5 RC)
  output logic [7:0] spacing,      // 12: band spacing in fine LSB until one is measured
  output logic [3:0] exit_wait,    // 13[3:0]: cycles of en before run at standby exit
  output logic [7:0] band_fine     // 15: fine code of the band search (band centres)
);
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      n_cfg <= 4'd15; n_wr <= 1'b0; n_err <= 1'b0; clr_lol <= 1'b0;
      g_tgt <= 8'd40; settle <= 3'd2; wshift <= 2'd0;
      bias_cyc <= 8'd8; frc_band_en <= 1'b0; frc_fine_en <= 1'b0; frc_band <= '0; frc_fine <= '0;
      warm_en <= 1'b0; warm_band <= '0; warm_fine <= 8'd128; warm_kp <= '0;
      dcc_ovr <= 1'b0; dcc_x <= 5'd16; dcc_wait <= 8'd16; spacing <= 8'd190;
      exit_wait <= 4'd4; band_fine <= 8'd32;
    end else begin
      n_wr    <= 1'b0;
      clr_lol <= 1'b0;
      if (we) case (addr)
        4'd0: if (wdata >= 8'd8 && wdata <= 8'd15) begin n_cfg <= wdata[3:0]; n_wr <= 1'b1; end
              else n_err <= 1'b1;
        4'd2:  g_tgt  <= wdata;
        4'd3:  begin settle <= (wdata[2:0] == 3'd0) ? 3'd1 : wdata[2:0]; wshift <= (wdata[5:4] == 2'd3) ? 2'd2 : wdata[5:4]; end
        4'd4:  bias_cyc <= wdata;
        4'd5:  begin frc_band_en <= wdata[7]; frc_fine_en <= wdata[6]; frc_band <= wdata[3:0]; end
        4'd6:  frc_fine <= wdata;
        4'd7:  begin warm_en <= wdata[7]; warm_band <= wdata[3:0]; end
        4'd8:  warm_fine <= wdata;
        4'd9:  warm_kp <= wdata;
        4'd10: begin dcc_ovr <= wdata[7]; dcc_x <= wdata[4:0]; end
        4'd11: dcc_wait <= (wdata < 8'd4) ? 8'd4 : wdata;
        4'd12: spacing <= wdata;
        4'd13: exit_wait <= (wdata[3:0] == 4'd0) ? 4'd1 : wdata[3:0];
        4'd14: begin clr_lol <= wdata[0]; if (wdata[1]) n_err <= 1'b0; end
        4'd15: band_fine <= wdata;
        default: ;
      endcase
    end
endmodule
