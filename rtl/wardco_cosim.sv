`timescale 1ns/1ps
// ============================================================================
// wardco_cosim.sv  d_cosim wrapper of wardco_ctrl
// ============================================================================
module wardco_cosim (
  input  logic [53:0] din,
  output logic [39:0] dout
);
  logic ref_clk, rst_n, standby, div, duty_q, reg_we;
  logic [3:0] state, reg_addr; logic [31:0] q; logic [7:0] reg_wdata;
  assign {ref_clk, rst_n, standby, div, duty_q, state, q, reg_we, reg_addr, reg_wdata} = din;

  logic en, run, byp, div_rst, div_en, gate_en, lock, ready, lol, dith;
  logic [3:0] n, band, st; logic [7:0] fine; logic [8:0] status; logic [4:0] rise, fall;
  wardco_ctrl u_ctrl (
    .ref_clk, .rst_n, .standby, .div, .duty_q, .state, .q, .reg_we, .reg_addr, .reg_wdata,
    .en, .run, .byp, .div_rst, .div_en, .gate_en, .lock, .ready, .lol, .n, .band, .fine,
    .dith, .rise, .fall, .st, .status);

  assign dout = {en, run, byp, div_rst, div_en, gate_en, lock, ready, lol, n, band, fine,
                 dith, rise, fall, st};

  // Progress trace into the ngspice log (this wrapper is simulation-only, never synthesised): one
  // line at each sequencer state change and at lock (with CAL's outcome, Kp and 1/G in Q.8), with the count of ref cycles since power-up
  // (d_cosim does not pass ngspice's time to Verilator), each search window's count and target, and
  // once the search is done the TDC code, fine and dith every ref cycle (the lock transient). No '='
  // in a line, so none reads as a bench figure.
  // ($fopen in this object crashed ngspice with a double free, and $fdisplay to stderr with a
  // std::system_error, so the log is stdout, line-buffered by scripts/bench.py.)
  logic [3:0] st_seen; logic lock_seen; int unsigned ref_cycles = 0;
  always_ff @(posedge ref_clk) begin
    ref_cycles <= ref_cycles + 1;
    st_seen <= st; lock_seen <= lock;
    if (st != st_seen || lock != lock_seen)
      begin
        $display("wardco-state ref_cycle %0d st %0d band %0d fine %0d n %0d lock %0d lol %0d cal_ok %0d cal_fail %0d kp %0d inv_g %0d",
                 ref_cycles, st, band, fine, n, lock, lol, status[7], status[8], u_ctrl.kp_c, u_ctrl.u_seq.inv_g);
      end
    if (u_ctrl.u_search.rd)
      begin
        $display("wardco-window ref_cycle %0d count %0d target %0d", ref_cycles, u_ctrl.u_search.rd_count, u_ctrl.u_search.rd_target);
      end
    if (st >= 4'd3 && st != 4'd8)
      begin
        $display("wardco-code ref_cycle %0d st %0d tdc %0d band %0d fine %0d dith %0d", ref_cycles, st, u_ctrl.code, band, fine, dith);
      end
  end
endmodule
