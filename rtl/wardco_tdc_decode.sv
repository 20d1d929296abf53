`timescale 1ns/1ps
// wardco_tdc_decode: captures the TDC's thermometer word on the fall of ref and
// returns its ones count (0..32, 16 at lock).
//
// The TDC samples its line on div's rise, a few hundred ps after ref's rise; half a
// reference period later (ref's fall) the word is static and is registered here. The
// loop filter uses it on the next rise of ref, and the fine code it computes reaches
// the DCO on that rise: loop latency d = 2 exactly (Wardco architecture, Logic: loop_filter; F1).
// A ones count is bubble tolerant by construction: a bubble moves the code by one.
module wardco_tdc_decode (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [31:0] q,
  output logic [5:0]  ones,     // the count now (static from shortly after div's rise): the
                                // loop filter registers its products from it on the same fall
  output logic [5:0]  code      // 0..32, registered on ref's fall
);
  always_comb begin
    ones = '0;
    for (int i = 0; i < 32; i++) ones = ones + {5'd0, q[i]};
  end

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) code <= 6'd16;
    else        code <= ones;
endmodule
