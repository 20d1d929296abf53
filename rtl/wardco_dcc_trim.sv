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
  // The dcc leaf's duty rises with x (rise = x moves the rising edge earlier, fall = 31 - x
  // moves the falling edge later), so a trial bit is kept only while the duty is still below 50 %.
  logic [4:0] x, bitm;
  logic [7:0] timer;
  logic       sar;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      x <= 5'd16; bitm <= 5'b10000; timer <= '0; sar <= 1'b0; trimmed <= 1'b0;
    end else if (start) begin
      x <= 5'd16; bitm <= 5'b10000; timer <= '0; sar <= 1'b1; trimmed <= 1'b0;
    end else if (run) begin
      if (timer < wait_cyc) timer <= timer + 8'd1;
      else begin
        timer <= '0;
        if (sar) begin
          logic [4:0] keep;
          keep = dq ? (x & ~bitm) : x;
          if (bitm == 5'b00001) begin
            x <= keep; sar <= 1'b0; trimmed <= 1'b1;
          end else begin
            x <= keep | (bitm >> 1); bitm <= bitm >> 1;
          end
        end else if (trimmed) begin
          if (dq && x != 5'd0)        x <= x - 5'd1;
          else if (!dq && x != 5'd31) x <= x + 5'd1;
        end
      end
    end else begin
      timer <= '0;
    end

  // codes to the dcc
  assign rise = ovr ? ovr_x : x;
  assign fall = ovr ? 5'd31 - ovr_x : 5'd31 - x;
endmodule
