`timescale 1ns/1ps
// ============================================================================
// tb_reset_icarus.sv  reset test: no unknown output after reset
// ============================================================================
// Runs in Icarus, which starts every variable at x (Verilator starts them at 0 and would
// hide a register left out of the reset). Every input is driven to a defined level.
module tb_reset_icarus;
  logic        ref_clk = 1'b0, rst_n = 1'b1, standby = 1'b0, div = 1'b0, duty_q = 1'b0;
  logic [3:0]  state = '0;
  logic [31:0] q = '0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        en, run, byp, div_rst, div_en, gate_en, lock, ready, lol, dith;
  logic [3:0]  n, band, st;
  logic [7:0]  fine;
  logic [4:0]  rise, fall;
  logic [8:0]  status;

  wardco_ctrl dut (.ref_clk, .rst_n, .standby, .div, .duty_q, .state, .q, .reg_we, .reg_addr,
                   .reg_wdata, .en, .run, .byp, .div_rst, .div_en, .gate_en, .lock, .ready, .lol,
                   .n, .band, .fine, .dith, .rise, .fall, .st, .status);

  always #12.5 ref_clk = ~ref_clk;

  // every output as one vector
  logic [55:0] outs;
  assign outs = {en, run, byp, div_rst, div_en, gate_en, lock, ready, lol, n, band, fine, dith,
                 rise, fall, st, status};

  int checks = 0, failures = 0;
  task automatic check(input string when);
    checks++;
    if ($isunknown(outs)) begin
      failures++;
      $display("MISS  unknown output %s: fine %b band %b n %b dith %b rise %b fall %b st %b status %b ctl %b",
               when, fine, band, n, dith, rise, fall, st, status, outs[55:47]);
    end
  endtask

  // reset asserted at 1 ns, held, then released on a defined ref phase; 40 ref cycles with
  // quiet inputs
  initial begin
    #1   rst_n = 1'b0;
    #1   check("1 ns into reset");
    #50  check("in reset");
    #48  rst_n = 1'b1;
    repeat (40) begin
      @(negedge ref_clk);
      check($sformatf("%0d ns after release", ($time - 100000) / 1000));
    end
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end
endmodule
