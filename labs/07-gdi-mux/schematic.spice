* knurl_gdimux: dual-line GDI 2:1 multiplexer as a reversible 3x3 gate (S, A, B) -> (S, Y, G2).
* G1 = S: the S line passes through the cell, it has no device. Y = S ? B : A, G2 = S ? A : B.
* Each output line is two GDI cells in parallel: one with gate S (P input A, N input B: the
* GDI MUX of 'A Power Efficient GDI Technique for Reversible Logic Multiplexer of Emerging
* Nanotechnologies') and its dual with gate SN (N input A, P input B). Together each
* input reaches the output through an NMOS and a PMOS, so both levels pass in full.
* Hand-written: W and L are the design values of LAB.md.
* Bodies: NMOS to VSS (substrate), PMOS to VDD (NWell), tied by the tap cells (not to the inputs).
.subckt knurl_gdimux S SN A AN B BN Y YN G2 G2N VDD VSS
* Y: A while S=0, B while S=1
XP1 A  S  Y   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN1 A  SN Y   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2 B  S  Y   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 B  SN Y   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* G2: B while S=0, A while S=1
XP3 B  S  G2  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN3 B  SN G2  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN4 A  S  G2  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4 A  SN G2  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* YN: AN while S=0, BN while S=1
XP5 AN S  YN  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN5 AN SN YN  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN6 BN S  YN  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP6 BN SN YN  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* G2N: BN while S=0, AN while S=1
XP7 BN S  G2N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN7 BN SN G2N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN8 AN S  G2N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP8 AN SN G2N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends knurl_gdimux
