// knurl behavioural models, collected from each lab's model.v by `python -m knurl.views`.
// Do not edit: edit labs/*/model.v and regenerate.

// ---- labs/01-frame/model.v
// Lab 01 cells carry no logic: they are checked by a DC test, not a truth table.
module knurl_tap (inout VDD, inout VSS);
endmodule

module knurl_fill (inout VDD, inout VSS);
endmodule

// ---- labs/02-tg-pair/model.v
// knurl_tgpair: the pair passes the data pair while the command is 1 and isolates it
// (high impedance: the output lines stay at the mid level) while the command is 0.
module knurl_tgpair (input A, input C, output Y, output YN);
  assign Y  = C ? A  : 1'bz;
  assign YN = C ? ~A : 1'bz;
endmodule

// ---- labs/03-feynman/model.v
// knurl_feynman: reversible Feynman (CNOT) gate on dual lines.
// P = A is the A line passing through; the model gives the true and complement outputs.
module knurl_feynman (input A, input B, output Q, output QN);
  assign Q  = A ^ B;
  assign QN = ~(A ^ B);
endmodule

// ---- labs/04-fredkin/model.v
// knurl_fredkin: reversible Fredkin (controlled-swap) gate on dual lines.
// P = A is the A line passing through; the model gives the true and complement outputs.
module knurl_fredkin (input A, input B, input C, output Q, output QN, output R, output RN);
  assign Q  = A ? C : B;
  assign R  = A ? B : C;
  assign QN = ~Q;
  assign RN = ~R;
endmodule

// ---- labs/05-toffoli/model.v
// knurl_toffoli: reversible Toffoli (controlled-controlled-NOT) gate on dual lines.
// P = A and Q = B are the A and B lines passing through; the model gives R and its complement.
module knurl_toffoli (input A, input B, input C, output R, output RN);
  assign R  = C ^ (A & B);
  assign RN = ~R;
endmodule

// ---- labs/06-cuccaro-slice/model.v
// Lab 06: the Cuccaro do-undo blocks of 'A Review on Performances of Reversible Ripple-Carry
// Adders' (the review) and the 4-bit adder chip-test paper (Feynman and Fredkin gates). Each
// output is modelled on its true line; the complement line is its inverse.
// The power clock PC / PCN of knurl_maj and knurl_cuccaro_slice (a 1 on every pulse, LAB.md) is
// no logic input and is left out: the restored A (AR) it carries has the value of A.

// knurl_maj, the majority "do" block (the review, Fig. 1): inputs c, b, a;
// P = a xor b, Q = the Fredkin gate's other output, M = MAJ(a, b, c) (the carry C_int).
module knurl_maj (input C, input B, input A, output P, output Q, output M);
  assign P = A ^ B;
  assign Q = P ? A : C;
  assign M = P ? C : A;
endmodule

// knurl_uma, the unmajority "undo" block (the review, Fig. 2): inputs P, Q and the carry
// coming back C_int' (CINTP); outputs C_out (COUT), the sum S and the copy of a (AOUT).
module knurl_uma (input P, input Q, input CINTP, output COUT, output S, output AOUT);
  assign COUT = P ? CINTP : Q;
  assign AOUT = P ? Q : CINTP;
  assign S    = P ? ~CINTP : Q;
endmodule

// knurl_cuccaro_slice, one do-undo slice: MAJ then UMA, with MAJ's carry CINT leaving on the
// right and the carry coming back CINTP entering on the right. With CINTP = CINT (the last
// slice, or a row closed by the next slice) COUT = CIN, S = A xor B xor CIN and AOUT = A.
module knurl_cuccaro_slice (input CIN, input B, input A, input CINTP,
                            output CINT, output COUT, output S, output AOUT);
  wire P = A ^ B;
  assign CINT = P ? CIN : A;
  assign COUT = P ? CINTP : CIN;
  assign S    = P ? ~CINTP : CIN;
  assign AOUT = P ? A : CINTP;
endmodule

// ---- labs/07-gdi-mux/model.v
// knurl_gdimux: the GDI 2:1 multiplexer as a reversible 3x3 gate on dual lines.
// G1 = S is the S line passing through the cell; Y = S ? B : A; G2 = the other input.
// (S, A, B) -> (S, Y, G2) is a one-to-one map (a controlled swap of A and B).
module knurl_gdimux (input S, input A, input B, output Y, output YN, output G2, output G2N);
  assign Y   = S ? B : A;
  assign YN  = ~Y;
  assign G2  = S ? A : B;
  assign G2N = ~G2;
endmodule

// ---- labs/08-tg-xor/model.v
// knurl_xor2_1 / knurl_xor2_2: X = A xor B.
module knurl_xor2_1 (input A, input B, output X);
  assign X = A ^ B;
endmodule

module knurl_xor2_2 (input A, input B, output X);
  assign X = A ^ B;
endmodule

// ---- labs/09-mirror-fa/model.v
// knurl_fa_1 / knurl_fa_2: full adder, S = A ^ B ^ CI, CO = majority(A, B, CI).
module knurl_fa_1 (input A, input B, input CI, output S, output CO);
  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule

module knurl_fa_2 (input A, input B, input CI, output S, output CO);
  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule

// ---- labs/10-carry-maj/model.v
// knurl_maj3_1 / knurl_maj3_2: carry-majority, X = AB + AC + BC (the carry of a full adder).
module knurl_maj3_1 (input A, input B, input C, output X);
  assign X = (A & B) | (A & C) | (B & C);
endmodule

module knurl_maj3_2 (input A, input B, input C, output X);
  assign X = (A & B) | (A & C) | (B & C);
endmodule

// ---- labs/12-peres-half-adder/model.v
// knurl_peres: reversible Peres gate on dual lines, P = A, Q = A xor B, R = (A and B) xor C.
// P = A is the A line passing through; the model gives Q, R and their complements.
// With C = 0 it is a half adder: Q is the sum, R the carry.
module knurl_peres (input A, input B, input C, output Q, output QN, output R, output RN);
  assign Q  = A ^ B;
  assign QN = ~Q;
  assign R  = (A & B) ^ C;
  assign RN = ~R;
endmodule

