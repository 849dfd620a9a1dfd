// knurl_hv_fredkin: reversible Fredkin (controlled-swap) gate on dual lines.
// P = A is the A line passing through; the model gives the true and complement outputs.
module knurl_hv_fredkin (input A, input B, input C, output Q, output QN, output R, output RN);
  assign Q  = A ? C : B;
  assign R  = A ? B : C;
  assign QN = ~Q;
  assign RN = ~R;
endmodule
