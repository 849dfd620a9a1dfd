// Lab 11: the 4-bit Cuccaro ripple-carry adder of reference documents 001 and 002, forwards.
// Three do-undo slices (lab 06's knurl_cuccaro_slice) and the MSB end (two Feynman gates).
// Each output is modelled on its true line; the complement line is its inverse. The power
// clocks PC0..PC2 are no logic input and are left out (lab 06's model.v does the same).
// S = A + B + CIN modulo 16 (the documents' chip has no carry out), AOUTi = Ai (the ancilla;
// the MSB's is A3 itself, no pin), COUT = CIN (slice 0 gives the carry-in back).
module knurl_cuccaro4 (input A3, input A2, input A1, input A0,
                       input B3, input B2, input B1, input B0, input CIN,
                       output S0, output S1, output S2, output S3,
                       output AOUT0, output AOUT1, output AOUT2, output COUT, output P3);
  wire [3:0] a = {A3, A2, A1, A0};
  wire [3:0] b = {B3, B2, B1, B0};
  wire [4:0] sum = a + b + CIN;
  assign {S3, S2, S1, S0} = sum[3:0];
  assign {AOUT2, AOUT1, AOUT0} = {A2, A1, A0};
  assign COUT = CIN;
  assign P3 = A3 ^ B3;              // the MSB's first Feynman gate, a pin for LVS (LAB.md)
endmodule
