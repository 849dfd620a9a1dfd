// knurl_gdimux: the GDI 2:1 multiplexer as a reversible 3x3 gate on dual lines.
// G1 = S is the S line passing through the cell; Y = S ? B : A; G2 = the other input.
// (S, A, B) -> (S, Y, G2) is a one-to-one map (a controlled swap of A and B).
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
module knurl_gdimux (input S, input SN, input A, input AN, input B, input BN,
                     output Y, output YN, output G2, output G2N);
  wire s = (S ^ SN) ? S : 1'bx;
  wire a = (A ^ AN) ? A : 1'bx;
  wire b = (B ^ BN) ? B : 1'bx;
  assign Y   = s ? b : a;
  assign YN  = ~Y;
  assign G2  = s ? a : b;
  assign G2N = ~G2;
endmodule
