// knurl_maj3_1 / knurl_maj3_2: carry-majority, X = AB + AC + BC (the carry of a full adder).
module knurl_maj3_1 (input A, input B, input C, output X);
  assign X = (A & B) | (A & C) | (B & C);
endmodule

module knurl_maj3_2 (input A, input B, input C, output X);
  assign X = (A & B) | (A & C) | (B & C);
endmodule
