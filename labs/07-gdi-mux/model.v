// knurl_gdimux: the GDI 2:1 multiplexer as a reversible 3x3 gate on dual lines.
// G1 = S is the S line passing through the cell; Y = S ? B : A; G2 = the other input.
// (S, A, B) -> (S, Y, G2) is a one-to-one map (a controlled swap of A and B).
module knurl_gdimux (input S, input A, input B, output Y, output YN, output G2, output G2N);
  assign Y   = S ? B : A;
  assign YN  = ~Y;
  assign G2  = S ? A : B;
  assign G2N = ~G2;
endmodule
