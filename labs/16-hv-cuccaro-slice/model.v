// Lab 06: the Cuccaro do-undo blocks of 'A Review on Performances of Reversible Ripple-Carry
// Adders' (the review) and the 4-bit adder chip-test paper (Feynman and Fredkin gates).
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
// The power clock PC / PCN of knurl_hv_maj and knurl_hv_cuccaro_slice (a 1 on every pulse, LAB.md) is no
// logic input: the restored A (AR) takes its levels from it and has the value of A while the
// clock is at its 1 (PC 1, PCN 0); at any other level AR is no value (x).

// knurl_hv_maj, the majority "do" block (the review, Fig. 1): inputs c, b, a;
// P = a xor b, Q = the Fredkin gate's other output, M = MAJ(a, b, c) (the carry C_int).
module knurl_hv_maj (input C, input CN, input B, input BN, input A, input AN, input PC, input PCN,
                     output P, output PN, output Q, output QN, output M, output MN);
  wire c = (C ^ CN) ? C : 1'bx;
  wire b = (B ^ BN) ? B : 1'bx;
  wire a = (A ^ AN) ? A : 1'bx;
  wire ar = (PC & ~PCN) ? a : 1'bx;
  assign P  = a ^ b;
  assign Q  = P ? ar : c;
  assign M  = P ? c : ar;
  assign PN = ~P;
  assign QN = ~Q;
  assign MN = ~M;
endmodule

// knurl_hv_uma, the unmajority "undo" block (the review, Fig. 2): inputs P, Q and the carry
// coming back C_int' (CINTP); outputs C_out (COUT), the sum S and the copy of a (AOUT).
module knurl_hv_uma (input P, input PN, input Q, input QN, input CINTP, input CINTPN,
                     output COUT, output COUTN, output S, output SN, output AOUT, output AOUTN);
  wire p = (P ^ PN) ? P : 1'bx;
  wire q = (Q ^ QN) ? Q : 1'bx;
  wire cintp = (CINTP ^ CINTPN) ? CINTP : 1'bx;
  assign COUT = p ? cintp : q;
  assign AOUT = p ? q : cintp;
  assign S    = p ? ~cintp : q;
  assign COUTN = ~COUT;
  assign AOUTN = ~AOUT;
  assign SN    = ~S;
endmodule

// knurl_hv_cuccaro_slice, one do-undo slice: MAJ then UMA, with MAJ's carry CINT leaving on the
// right and the carry coming back CINTP entering on the right. With CINTP = CINT (the last
// slice, or a row closed by the next slice) COUT = CIN, S = A xor B xor CIN and AOUT = A.
module knurl_hv_cuccaro_slice (input CIN, input CINN, input B, input BN, input A, input AN,
                               input CINTP, input CINTPN, input PC, input PCN,
                               output CINT, output CINTN, output COUT, output COUTN,
                               output S, output SN, output AOUT, output AOUTN);
  wire cin = (CIN ^ CINN) ? CIN : 1'bx;
  wire b = (B ^ BN) ? B : 1'bx;
  wire a = (A ^ AN) ? A : 1'bx;
  wire cintp = (CINTP ^ CINTPN) ? CINTP : 1'bx;
  wire ar = (PC & ~PCN) ? a : 1'bx;
  wire p = a ^ b;
  assign CINT = p ? cin : ar;
  assign COUT = p ? cintp : cin;
  assign S    = p ? ~cintp : cin;
  assign AOUT = p ? ar : cintp;
  assign CINTN = ~CINT;
  assign COUTN = ~COUT;
  assign SN    = ~S;
  assign AOUTN = ~AOUT;
endmodule
