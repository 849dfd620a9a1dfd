* knurl_peres: dual-line Peres gate, P = A (the A line passes through), Q = A xor B,
* R = (A and B) xor C. A Feynman gate (lab 03) and a Toffoli gate (lab 05) sharing A and B.
* Twelve transmission gates, hand-written: W and L are the design values of LAB.md.
* A TG that conducts while a line is 0 has its NMOS gate on the complement line and its PMOS
* gate on the true line. Bodies: NMOS to VSS (substrate), PMOS to VDD (NWell), tied by the taps.
.subckt knurl_peres A AN B BN C CN Q QN R RN VDD VSS
* Q: B while A=0, BN while A=1
XN1  B  AN Q  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1  B  A  Q  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN2  BN A  Q  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2  BN AN Q  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* QN: BN while A=0, B while A=1
XN3  BN AN QN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3  BN A  QN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN4  B  A  QN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4  B  AN QN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* X: C while B=0, CN while B=1
XN5  C  BN X  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP5  C  B  X  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN6  CN B  X  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP6  CN BN X  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* R: C while A=0, X while A=1
XN7  C  AN R  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP7  C  A  R  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN8  X  A  R  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP8  X  AN R  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* XN: CN while B=0, C while B=1
XN9  CN BN XN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP9  CN B  XN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN10 C  B  XN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP10 C  BN XN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* RN: CN while A=0, XN while A=1
XN11 CN AN RN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP11 CN A  RN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN12 XN A  RN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP12 XN AN RN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends knurl_peres
