// Lab 11: the 4-bit Cuccaro ripple-carry adder of 'A Review on Performances of Reversible Ripple-Carry Adders'
// (the review) and the 4-bit adder chip-test paper, forwards.
// Three do-undo slices (lab 06's knurl_cuccaro_slice) and the MSB end (two Feynman gates).
// Every pin of the pin plan is a port, in its order. A pair's value is its true line while its two
// lines differ; two equal (or open) lines are no value: x. Slice i's restored A (ARi) takes its
// levels from its power clock PCi / PCNi: the value of Ai while the clock is at its 1 (PCi 1,
// PCNi 0), no value (x) at any other level, as in lab 06's model.v.
// S = A + B + CIN modulo 16 (the papers' chip has no carry out), AOUTi = Ai (the ancilla;
// the MSB's is A3 itself, no pin), COUT = CIN (slice 0 gives the carry-in back).
module knurl_cuccaro4 (input A3, input AN3, input A2, input AN2, input A1, input AN1, input A0, input AN0,
                       input B3, input BN3, input B2, input BN2, input B1, input BN1, input B0, input BN0,
                       input CIN, input CINN,
                       input PC0, input PCN0, input PC1, input PCN1, input PC2, input PCN2,
                       output S0, output SN0, output S1, output SN1, output S2, output SN2,
                       output S3, output SN3, output AOUT0, output AOUTN0, output AOUT1, output AOUTN1,
                       output AOUT2, output AOUTN2, output P3, output PN3, output COUT, output COUTN);
  wire a3 = (A3 ^ AN3) ? A3 : 1'bx, a2 = (A2 ^ AN2) ? A2 : 1'bx;
  wire a1 = (A1 ^ AN1) ? A1 : 1'bx, a0 = (A0 ^ AN0) ? A0 : 1'bx;
  wire b3 = (B3 ^ BN3) ? B3 : 1'bx, b2 = (B2 ^ BN2) ? B2 : 1'bx;
  wire b1 = (B1 ^ BN1) ? B1 : 1'bx, b0 = (B0 ^ BN0) ? B0 : 1'bx;
  wire cin = (CIN ^ CINN) ? CIN : 1'bx;
  wire ar0 = (PC0 & ~PCN0) ? a0 : 1'bx, ar1 = (PC1 & ~PCN1) ? a1 : 1'bx, ar2 = (PC2 & ~PCN2) ? a2 : 1'bx;
  // each slice: P = A xor B; its carry out is CIN while P = 1, its restored A while P = 0 (MAJ)
  wire p0 = a0 ^ b0, p1 = a1 ^ b1, p2 = a2 ^ b2;
  wire c1 = p0 ? cin : ar0, c2 = p1 ? c1 : ar1, c3 = p2 ? c2 : ar2;
  assign S0 = p0 ^ cin;
  assign S1 = p1 ^ c1;
  assign S2 = p2 ^ c2;
  assign P3 = a3 ^ b3;              // the MSB's first Feynman gate, a pin for LVS (LAB.md)
  assign S3 = P3 ^ c3;
  assign {AOUT2, AOUT1, AOUT0} = {ar2, ar1, ar0};
  assign COUT = cin;
  assign {SN3, SN2, SN1, SN0} = ~{S3, S2, S1, S0};
  assign {AOUTN2, AOUTN1, AOUTN0} = ~{AOUT2, AOUT1, AOUT0};
  assign PN3 = ~P3;
  assign COUTN = ~COUT;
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
