* knurl_toffoli: dual-line Toffoli gate, P = A and Q = B (the A and B lines pass through),
* R = C xor (A and B). Eight transmission gates, hand-written: W and L are the design values of
* LAB.md. X = B ? CN : C, R = A ? X : C (CN reaches R through two TGs in series, B then A);
* XN = B ? C : CN, RN = A ? XN : CN. A TG that conducts while a command is 0 has its NMOS gate
* on the complement line and its PMOS gate on the true line.
* Bodies: NMOS to VSS (substrate), PMOS to VDD (NWell), tied by the tap cells.
.subckt knurl_toffoli A AN B BN C CN R RN VDD VSS
* X: C while B=0, CN while B=1
XN1 C  BN X  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 C  B  X  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN2 CN B  X  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 CN BN X  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* R: C while A=0, X while A=1
XN3 C  AN R  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3 C  A  R  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN4 X  A  R  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4 X  AN R  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* XN: CN while B=0, C while B=1
XN5 CN BN XN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP5 CN B  XN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN6 C  B  XN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP6 C  BN XN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* RN: CN while A=0, XN while A=1
XN7 CN AN RN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP7 CN A  RN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN8 XN A  RN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP8 XN AN RN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends knurl_toffoli
