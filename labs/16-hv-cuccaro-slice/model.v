// Lab 06: the Cuccaro do-undo blocks of 'A Review on Performances of Reversible Ripple-Carry
// Adders' (the review) and the 4-bit adder chip-test paper (Feynman and Fredkin gates). Each
// output is modelled on its true line; the complement line is its inverse.
// The power clock PC / PCN of knurl_hv_maj and knurl_hv_cuccaro_slice (a 1 on every pulse, LAB.md) is
// no logic input and is left out: the restored A (AR) it carries has the value of A.

// knurl_hv_maj, the majority "do" block (the review, Fig. 1): inputs c, b, a;
// P = a xor b, Q = the Fredkin gate's other output, M = MAJ(a, b, c) (the carry C_int).
module knurl_hv_maj (input C, input B, input A, output P, output Q, output M);
  assign P = A ^ B;
  assign Q = P ? A : C;
  assign M = P ? C : A;
endmodule

// knurl_hv_uma, the unmajority "undo" block (the review, Fig. 2): inputs P, Q and the carry
// coming back C_int' (CINTP); outputs C_out (COUT), the sum S and the copy of a (AOUT).
module knurl_hv_uma (input P, input Q, input CINTP, output COUT, output S, output AOUT);
  assign COUT = P ? CINTP : Q;
  assign AOUT = P ? Q : CINTP;
  assign S    = P ? ~CINTP : Q;
endmodule

// knurl_hv_cuccaro_slice, one do-undo slice: MAJ then UMA, with MAJ's carry CINT leaving on the
// right and the carry coming back CINTP entering on the right. With CINTP = CINT (the last
// slice, or a row closed by the next slice) COUT = CIN, S = A xor B xor CIN and AOUT = A.
module knurl_hv_cuccaro_slice (input CIN, input B, input A, input CINTP,
                            output CINT, output COUT, output S, output AOUT);
  wire P = A ^ B;
  assign CINT = P ? CIN : A;
  assign COUT = P ? CINTP : CIN;
  assign S    = P ? ~CINTP : CIN;
  assign AOUT = P ? A : CINTP;
endmodule
