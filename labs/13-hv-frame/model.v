// Lab 13 cells carry no logic: they are checked by a DC test, not a truth table.
module knurl_hv_tap (inout VDD, inout VSS);
endmodule

module knurl_hv_fill (inout VDD, inout VSS);
endmodule
