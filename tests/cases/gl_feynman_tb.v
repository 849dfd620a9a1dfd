// The bench of the shared case c-verilog-ports (tests/test_3_views.py): the case's gl.v top driven
// over the four states of its two pairs, each complement line the inverse of its true line.
// Prints a, b, q, qn per state.
`timescale 1ns/1ps
module tb;
  reg a, b;
  wire q, qn;
  integer i;
  top dut (.a(a), .an(~a), .b(b), .bn(~b), .q(q), .qn(qn));
  initial begin
    for (i = 0; i < 4; i = i + 1) begin
      {a, b} = i;
      #1 $display("KNURL %b %b %b %b", a, b, q, qn);
    end
    $finish;
  end
endmodule
