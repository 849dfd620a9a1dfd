// knurl_tgpair: the pair passes the data pair while the command is 1 and isolates it
// (high impedance: the output lines stay at the mid level) while the command is 0.
module knurl_tgpair (input A, input C, output Y, output YN);
  assign Y  = C ? A  : 1'bz;
  assign YN = C ? ~A : 1'bz;
endmodule
