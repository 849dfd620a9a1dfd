// Lab 11: the 4-bit Cuccaro ripple-carry adder of 'A Review on Performances of Reversible Ripple-Carry Adders'
// (the review) and the 4-bit adder chip-test paper, forwards.
// Three do-undo slices (lab 06's knurl_cuccaro_slice) and the MSB end (two Feynman gates).
// Each output is modelled on its true line; the complement line is its inverse. The power
// clocks PC0..PC2 are no logic input and are left out (lab 06's model.v does the same).
// S = A + B + CIN modulo 16 (the papers' chip has no carry out), AOUTi = Ai (the ancilla;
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

// The same adder driven backwards (the review and the chip test: the subtractor). Its inputs are the
// forward adder's outputs: the sum S, the ancillas AOUT0..2 and A3 (the MSB's ancilla is the line
// A3 itself), and C_out; its outputs the difference b = S - A - c_in (modulo 16, c_in = C_out), the
// restored a (A0..A2) and c_in. Used by `python -m knurl.reports.backward` (LAB.md, "Backwards"): the
// reference cell cannot be driven so; the study drives a true reversible network with it.
module knurl_cuccaro4_sub (input S3, input S2, input S1, input S0, input A3,
                           input AOUT2, input AOUT1, input AOUT0, input COUT,
                           output B0, output B1, output B2, output B3,
                           output A0, output A1, output A2, output CIN);
  wire [3:0] s = {S3, S2, S1, S0};
  wire [3:0] a = {A3, AOUT2, AOUT1, AOUT0};
  wire [3:0] b = s - a - COUT;
  assign {B3, B2, B1, B0} = b;
  assign {A2, A1, A0} = {AOUT2, AOUT1, AOUT0};
  assign CIN = COUT;
endmodule
