// Lab 13 cells carry no logic: they are checked by a DC test, not a truth table. They have
// no signal pin; the rails VDD and VSS are ports of no module (the kit's standard cells'
// Verilog has no rail ports either: sg13g2_fill_1 has none).
module knurl_hv_tap ();
endmodule

module knurl_hv_fill ();
endmodule
