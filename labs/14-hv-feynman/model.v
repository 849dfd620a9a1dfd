// knurl_hv_feynman: reversible Feynman (CNOT) gate on dual lines.
// P = A is the A line passing through; the model gives the true and complement outputs.
module knurl_hv_feynman (input A, input B, output Q, output QN);
  assign Q  = A ^ B;
  assign QN = ~(A ^ B);
endmodule
