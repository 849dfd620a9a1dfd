// knurl behavioural models, collected from each lab's model.v by `python -m knurl.views`.
// Do not edit: edit labs/*/model.v and regenerate.

// ---- labs/01-frame/model.v
// Lab 01 cells carry no logic: they are checked by a DC test, not a truth table. They have
// no signal pin; the rails VDD and VSS are ports of no module (the kit's standard cells'
// Verilog has no rail ports either: sg13g2_fill_1 has none).
module knurl_tap ();
endmodule

module knurl_fill ();
endmodule

// ---- labs/02-tg-pair/model.v
// knurl_tgpair: the pair passes the data pair while the command is 1 and isolates it
// (high impedance: the output lines stay at the mid level) while the command is 0.
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
module knurl_tgpair (input A, input AN, input C, input CN, output Y, output YN);
  wire a = (A ^ AN) ? A : 1'bx;
  wire c = (C ^ CN) ? C : 1'bx;
  assign Y  = c ? a  : 1'bz;
  assign YN = c ? ~a : 1'bz;
endmodule

// ---- labs/03-feynman/model.v
// knurl_feynman: reversible Feynman (CNOT) gate on dual lines.
// P = A is the A line passing through; the model gives the true and complement outputs.
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
module knurl_feynman (input A, input AN, input B, input BN, output Q, output QN);
  wire a = (A ^ AN) ? A : 1'bx;
  wire b = (B ^ BN) ? B : 1'bx;
  assign Q  = a ^ b;
  assign QN = ~(a ^ b);
endmodule

// ---- labs/04-fredkin/model.v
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

// ---- labs/05-toffoli/model.v
// knurl_toffoli: reversible Toffoli (controlled-controlled-NOT) gate on dual lines.
// P = A and Q = B are the A and B lines passing through; the model gives R and its complement.
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
module knurl_toffoli (input A, input AN, input B, input BN, input C, input CN, output R, output RN);
  wire a = (A ^ AN) ? A : 1'bx;
  wire b = (B ^ BN) ? B : 1'bx;
  wire c = (C ^ CN) ? C : 1'bx;
  assign R  = c ^ (a & b);
  assign RN = ~R;
endmodule

// ---- labs/06-cuccaro-slice/model.v
// Lab 06: the Cuccaro do-undo blocks of 'A Review on Performances of Reversible Ripple-Carry
// Adders' (the review) and the 4-bit adder chip-test paper (Feynman and Fredkin gates).
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
// The power clock PC / PCN of knurl_maj and knurl_cuccaro_slice (a 1 on every pulse, LAB.md) is no
// logic input: the restored A (AR) takes its levels from it and has the value of A while the
// clock is at its 1 (PC 1, PCN 0); at any other level AR is no value (x).

// knurl_maj, the majority "do" block (the review, Fig. 1): inputs c, b, a;
// P = a xor b, Q = the Fredkin gate's other output, M = MAJ(a, b, c) (the carry C_int).
module knurl_maj (input C, input CN, input B, input BN, input A, input AN, input PC, input PCN,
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

// knurl_uma, the unmajority "undo" block (the review, Fig. 2): inputs P, Q and the carry
// coming back C_int' (CINTP); outputs C_out (COUT), the sum S and the copy of a (AOUT).
module knurl_uma (input P, input PN, input Q, input QN, input CINTP, input CINTPN,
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

// knurl_cuccaro_slice, one do-undo slice: MAJ then UMA, with MAJ's carry CINT leaving on the
// right and the carry coming back CINTP entering on the right. With CINTP = CINT (the last
// slice, or a row closed by the next slice) COUT = CIN, S = A xor B xor CIN and AOUT = A.
module knurl_cuccaro_slice (input CIN, input CINN, input B, input BN, input A, input AN,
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

// ---- labs/07-gdi-mux/model.v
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
// Every pin of the pin plan is a port, in its order (the LEF's and the Liberty's pins). A pair's
// value is its true line while its two lines differ; two equal (or open) lines are no value: x.
module knurl_peres (input A, input AN, input B, input BN, input C, input CN,
                    output Q, output QN, output R, output RN);
  wire a = (A ^ AN) ? A : 1'bx;
  wire b = (B ^ BN) ? B : 1'bx;
  wire c = (C ^ CN) ? C : 1'bx;
  assign Q  = a ^ b;
  assign QN = ~Q;
  assign R  = (a & b) ^ c;
  assign RN = ~R;
endmodule

