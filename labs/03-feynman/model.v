// knurl_feynman: reversible Feynman (CNOT) gate on dual lines.
// P = A is the A line passing through; the model gives the true and complement outputs.
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
module knurl_feynman (input A, input AN, input B, input BN, output Q, output QN);
  wire a = (A ^ AN) ? A : 1'bx;
  wire b = (B ^ BN) ? B : 1'bx;
  assign Q  = a ^ b;
  assign QN = ~(a ^ b);
endmodule
