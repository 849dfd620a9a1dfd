// knurl_toffoli: reversible Toffoli (controlled-controlled-NOT) gate on dual lines.
// P = A and Q = B are the A and B lines passing through; the model gives R and its complement.
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
module knurl_toffoli (input A, input AN, input B, input BN, input C, input CN, output R, output RN);
  wire a = (A ^ AN) ? A : 1'bx;
  wire b = (B ^ BN) ? B : 1'bx;
  wire c = (C ^ CN) ? C : 1'bx;
  assign R  = c ^ (a & b);
  assign RN = ~R;
endmodule
