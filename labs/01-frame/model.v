// Lab 01 cells carry no logic: they are checked by a DC test, not a truth table.
module knurl_tap (inout VDD, inout VSS);
endmodule

module knurl_fill (inout VDD, inout VSS);
endmodule
