`timescale 1ns/1ps
// ============================================================================
// wardco_arith.sv  serial multiply and divide, one bit a cycle
// ============================================================================
// x is taken on start and shifted, y is read every cycle: the caller holds y (a product's
// multiplicand, a quotient's divisor) until done. One adder serves both operations.
module wardco_arith #(
  parameter int W = 16
) (
  input  logic           ref_clk,
  input  logic           rst_n,
  input  logic           start,
  input  logic           divide,       // 0: x*y, 1: x/y (y > 0)
  input  logic [W-1:0]   x,
  input  logic [W-1:0]   y,
  output logic           busy,
  output logic           done,         // pulse: result valid
  output logic [2*W-1:0] product,
  output logic [W-1:0]   quotient
);
  localparam int CW = $clog2(W + 1);
  logic [W:0]    hi;
  logic [W-1:0]  lo;
  logic          op_div;
  logic [CW-1:0] count;

  // ---------------------------------------------------------------- one step
  logic [W:0]   rem, sum;
  logic [W+1:0] diff;
  logic         take;
  always_comb begin
    rem  = {hi[W-1:0], lo[W-1]};
    diff = {1'b0, rem} - {2'b00, y};
    sum  = {1'b0, hi[W-1:0]} + {1'b0, y};
    take = op_div ? !diff[W+1] : lo[0];
  end

  // ---------------------------------------------------------------- registers
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      hi <= '0; lo <= '0; op_div <= 1'b0; count <= '0; busy <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        hi <= '0; lo <= x; op_div <= divide; count <= CW'(W); busy <= 1'b1;
      end else if (busy) begin
        if (op_div) begin
          hi <= take ? diff[W:0] : rem;
          lo <= {lo[W-2:0], take};
        end else begin
          hi <= {1'b0, take ? sum[W:1] : hi[W:1]};
          lo <= {take ? sum[0] : hi[0], lo[W-1:1]};
        end
        count <= count - 1'b1;
        if (count == 1) begin busy <= 1'b0; done <= 1'b1; end
      end
    end

  assign product  = {hi[W-1:0], lo};
  assign quotient = lo;
endmodule
