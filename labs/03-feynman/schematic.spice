* knurl_feynman: dual-line Feynman gate, P = A (the A line passes through), Q = A xor B.
* Four transmission gates, hand-written: W and L are the design values of LAB.md.
* Q  takes B  when A=0 and BN when A=1;  QN takes BN when A=0 and B when A=1.
* Bodies: NMOS to VSS (substrate), PMOS to VDD (NWell), tied by the tap cells.
.subckt knurl_feynman A AN B BN Q QN VDD VSS
* Q side
XN1 B  AN Q  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 B  A  Q  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN2 BN A  Q  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 BN AN Q  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* QN side
XN3 BN AN QN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3 BN A  QN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN4 B  A  QN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4 B  AN QN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends knurl_feynman
