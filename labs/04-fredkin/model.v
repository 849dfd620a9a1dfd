// knurl_fredkin: reversible Fredkin (controlled-swap) gate on dual lines.
// P = A is the A line passing through; the model gives the true and complement outputs.
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
module knurl_fredkin (input A, input AN, input B, input BN, input C, input CN,
                      output Q, output QN, output R, output RN);
  wire a = (A ^ AN) ? A : 1'bx;
  wire b = (B ^ BN) ? B : 1'bx;
  wire c = (C ^ CN) ? C : 1'bx;
  assign Q  = a ? c : b;
  assign R  = a ? b : c;
  assign QN = ~Q;
  assign RN = ~R;
endmodule
