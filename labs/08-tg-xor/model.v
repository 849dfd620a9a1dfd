// knurl_xor2_1 / knurl_xor2_2: X = A xor B.
module knurl_xor2_1 (input A, input B, output X);
  assign X = A ^ B;
endmodule

module knurl_xor2_2 (input A, input B, output X);
  assign X = A ^ B;
endmodule
