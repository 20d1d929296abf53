`timescale 1ns/1ps
// ============================================================================
// wardco_dcc_trim.sv  duty-cycle trim of the output clock
// ============================================================================
module wardco_dcc_trim (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       duty_q,       // asynchronous, 1 = duty above 50 %
  input  logic       start,
  input  logic       run,
  input  logic       ovr,
  input  logic [4:0] ovr_x,
  input  logic [7:0] wait_cyc,
  output logic [4:0] rise,
  output logic [4:0] fall,
  output logic       trimmed
);
  // duty_q synchroniser
  logic [1:0] sync;
  logic       dq;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) sync <= '0;
    else        sync <= {sync[0], duty_q};
  assign dq = sync[1];

  // binary search, then +-1 tracking
  // The trim code y = rise - fall + 31 (0..62) steps one edge code at a time, so the search ends
  // within one leaf step (0.38 % at 600 MHz, tt) of 50 %, where moving both edges per step
  // (rise = x, fall = 31 - x) would leave up to twice that. The dcc leaf's duty rises with y, so
  // a trial bit is kept only while the duty is still below 50 %.
  logic [5:0] y, bitm;
  logic [7:0] timer;
  logic       sar;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      y <= 6'd31; bitm <= 6'b100000; timer <= '0; sar <= 1'b0; trimmed <= 1'b0;
    end else if (start) begin
      y <= 6'd32; bitm <= 6'b100000; timer <= '0; sar <= 1'b1; trimmed <= 1'b0;
    end else if (run) begin
      if (timer < wait_cyc) timer <= timer + 8'd1;
      else begin
        timer <= '0;
        if (sar) begin
          logic [5:0] keep;
          keep = dq ? (y & ~bitm) : y;
          if (bitm == 6'b000001) begin
            y <= (keep == 6'd63) ? 6'd62 : keep; sar <= 1'b0; trimmed <= 1'b1;
          end else begin
            y <= keep | (bitm >> 1); bitm <= bitm >> 1;
          end
        end else if (trimmed) begin
          if (dq && y != 6'd0)        y <= y - 6'd1;
          else if (!dq && y != 6'd62) y <= y + 6'd1;
        end
      end
    end else begin
      timer <= '0;
    end

  // codes to the dcc
  // y = 63 is a trial value only and reads as 62
  logic [5:0] ys;
  logic [5:0] rise_y;
  assign ys     = (y == 6'd63) ? 6'd62 : y;
  assign rise_y = (ys + 6'd1) >> 1;
  assign rise = ovr ? ovr_x : rise_y[4:0];
  assign fall = ovr ? 5'd31 - ovr_x : 5'd31 - ys[5:1];
endmodule
