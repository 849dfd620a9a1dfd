// knurl_fa_1 / knurl_fa_2: full adder, S = A ^ B ^ CI, CO = majority(A, B, CI).
module knurl_fa_1 (input A, input B, input CI, output S, output CO);
  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule

module knurl_fa_2 (input A, input B, input CI, output S, output CO);
  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
