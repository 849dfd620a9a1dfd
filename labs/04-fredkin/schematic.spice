* knurl_fredkin: dual-line Fredkin (controlled-swap) gate, P = A (the A line passes through),
* Q = A ? C : B, R = A ? B : C. Eight transmission gates, hand-written: W and L are the design
* values of LAB.md. A TG that conducts while A = 0 has its NMOS gate on AN and PMOS gate on A.
* Bodies: NMOS to VSS (substrate), PMOS to VDD (NWell), tied by the tap cells.
.subckt knurl_fredkin A AN B BN C CN Q QN R RN VDD VSS
* Q: B while A=0, C while A=1
XN1 B  AN Q  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 B  A  Q  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN2 C  A  Q  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 C  AN Q  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* R: C while A=0, B while A=1
XN3 C  AN R  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3 C  A  R  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN4 B  A  R  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4 B  AN R  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* QN: BN while A=0, CN while A=1
XN5 BN AN QN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP5 BN A  QN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN6 CN A  QN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP6 CN AN QN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* RN: CN while A=0, BN while A=1
XN7 CN AN RN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP7 CN A  RN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN8 BN A  RN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP8 BN AN RN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends knurl_fredkin
