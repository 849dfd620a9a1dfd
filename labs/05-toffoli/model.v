// knurl_toffoli: reversible Toffoli (controlled-controlled-NOT) gate on dual lines.
// P = A and Q = B are the A and B lines passing through; the model gives R and its complement.
module knurl_toffoli (input A, input B, input C, output R, output RN);
  assign R  = C ^ (A & B);
  assign RN = ~R;
endmodule
