// knurl_peres: reversible Peres gate on dual lines, P = A, Q = A xor B, R = (A and B) xor C.
// P = A is the A line passing through; the model gives Q, R and their complements.
// With C = 0 it is a half adder: Q is the sum, R the carry.
module knurl_peres (input A, input B, input C, output Q, output QN, output R, output RN);
  assign Q  = A ^ B;
  assign QN = ~Q;
  assign R  = (A & B) ^ C;
  assign RN = ~R;
endmodule
