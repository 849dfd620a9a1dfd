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
