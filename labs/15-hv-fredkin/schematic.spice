* knurl_hv_fredkin: dual-line Fredkin (controlled-swap) gate in thick oxide (3.3 V), P = A,
* Q = A ? C : B, R = A ? B : C. Eight transmission gates, hand-written: W and L are the design
* values of LAB.md (NMOS 0.4u x 0.45u, PMOS 0.5u x 0.4u). A TG that conducts while A = 0 has its
* NMOS gate on AN and PMOS gate on A. Bodies: NMOS to VSS, PMOS to VDD, tied by the hv tap cells.
.subckt knurl_hv_fredkin A AN B BN C CN Q QN R RN VDD VSS
* Q: B while A=0, C while A=1
XN1 B  AN Q  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP1 B  A  Q  VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XN2 C  A  Q  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP2 C  AN Q  VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
* R: C while A=0, B while A=1
XN3 C  AN R  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP3 C  A  R  VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XN4 B  A  R  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP4 B  AN R  VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
* QN: BN while A=0, CN while A=1
XN5 BN AN QN VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP5 BN A  QN VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XN6 CN A  QN VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP6 CN AN QN VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
* RN: CN while A=0, BN while A=1
XN7 CN AN RN VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP7 CN A  RN VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XN8 BN A  RN VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP8 BN AN RN VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
.ends knurl_hv_fredkin
