* Lab 11: knurl_cuccaro4, the 4-bit ripple-carry adder of 'A Review on Performances of Reversible Ripple-Carry Adders'
* and the 4-bit adder chip-test paper,
* hand-written and hierarchical: three lab 06 slices and the MSB end, joined only where their
* carry pins meet by abutment. Every device W 0.4u L 0.13u. Bodies: NMOS to VSS, PMOS to VDD.
* A transmission gate "Y takes X while G = 1" is an NMOS gated by G and a PMOS gated by GN.
*
* The slice subcircuit below is lab 06's schematic of knurl_cuccaro_slice, the same text (the
* kit's CDL reader cannot include another file; tests/test_2_lab11_cuccaro_4bit.py checks the two agree).

* knurl_cuccaro_slice: MAJ's Feynman (P = A xor B, internal), A restored (AR) and four
* selectors on P: CINT = P ? CIN : AR (MAJ's carry), COUT = P ? CINTP : CIN, S = P ? ~CINTP : CIN,
* AOUT = P ? AR : CINTP (UMA with its Q input written out: Q = CIN where UMA reads it, P = 0).
* 44 transistors.
.subckt knurl_cuccaro_slice CIN CINN B BN A AN CINTP CINTPN PC PCN CINT CINTN COUT COUTN S SN AOUT AOUTN VDD VSS
* P takes A while B = 0
XN1   A      BN P      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1   A      B  P      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* P takes AN while B = 1
XN2   AN     B  P      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP2   AN     BN P      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* PN takes AN while B = 0
XN3   AN     BN PN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP3   AN     B  PN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* PN takes A while B = 1
XN4   A      B  PN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP4   A      BN PN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AR: A restored, a clocked inverter on AN between the clock lines (PMOS from PC, NMOS
* from PCN): AR follows PC while A = 1 and PCN while A = 0
XN5   PCN    AN AR     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP5   PC     AN AR     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* ARN: AN restored, the same inverter on A
XN6   PCN    A  ARN    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP6   PC     A  ARN    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* CINT takes AR while P = 0
XN7   AR     PN CINT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP7   AR     P  CINT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* CINT takes CIN while P = 1
XN8  CIN    P  CINT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP8  CIN    PN CINT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUT takes CIN while P = 0
XN9  CIN    PN COUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP9  CIN    P  COUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUT takes CINTP while P = 1
XN10 CINTP  P  COUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP10 CINTP  PN COUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* S takes CIN while P = 0
XN11 CIN    PN S      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP11 CIN    P  S      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* S takes CINTPN while P = 1
XN12 CINTPN P  S      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP12 CINTPN PN S      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUT takes CINTP while P = 0
XN13 CINTP  PN AOUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP13 CINTP  P  AOUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUT takes AR while P = 1
XN14 AR     P  AOUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP14 AR     PN AOUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* CINTN takes ARN while P = 0
XN15 ARN    PN CINTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP15 ARN    P  CINTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* CINTN takes CINN while P = 1
XN16 CINN   P  CINTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP16 CINN   PN CINTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUTN takes CINN while P = 0
XN17 CINN   PN COUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP17 CINN   P  COUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUTN takes CINTPN while P = 1
XN18 CINTPN P  COUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP18 CINTPN PN COUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* SN takes CINN while P = 0
XN19 CINN   PN SN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP19 CINN   P  SN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* SN takes CINTP while P = 1
XN20 CINTP  P  SN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP20 CINTP  PN SN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUTN takes CINTPN while P = 0
XN21 CINTPN PN AOUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP21 CINTPN P  AOUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUTN takes ARN while P = 1
XN22 ARN    P  AOUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP22 ARN    PN AOUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends knurl_cuccaro_slice

* knurl_cuccaro_msb: the most significant bit as the review and the chip-test paper draw it, two Feynman
* gates: P = A xor B (on B), S = P xor C (on P). C (the top slice's CINT) is also the carry
* handed back (its CINTP): the chain's closure, one net. 16 transistors. P / PN are pins: see
* LAB.md (the kit's KLayout LVS cannot tell them apart otherwise).
.subckt knurl_cuccaro_msb C CN B BN A AN S SN P PN VDD VSS
* P takes A while B = 0
XN1 A  BN P  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1 A  B  P  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* P takes AN while B = 1
XN2 AN B  P  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP2 AN BN P  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* PN takes AN while B = 0
XN3 AN BN PN VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP3 AN B  PN VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* PN takes A while B = 1
XN4 A  B  PN VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP4 A  BN PN VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* S takes C while P = 0
XN5 C  PN S  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP5 C  P  S  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* S takes CN while P = 1
XN6 CN P  S  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP6 CN PN S  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* SN takes CN while P = 0
XN7 CN PN SN VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP7 CN P  SN VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* SN takes C while P = 1
XN8 C  P  SN VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP8 C  PN SN VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends knurl_cuccaro_msb

* knurl_cuccaro4: slice i's CINT is slice i+1's CIN (net Ci+1), slice i+1's COUT is slice i's
* CINTP (net Ri+1); the MSB end takes C3 and hands it back as R3 = C3. 3 x 44 + 16 = 148
* transistors. The taps inside the cell hold no devices.
.subckt knurl_cuccaro4 A3 AN3 A2 AN2 A1 AN1 A0 AN0 B3 BN3 B2 BN2 B1 BN1 B0 BN0 CIN CINN
+ PC0 PCN0 PC1 PCN1 PC2 PCN2 S0 SN0 S1 SN1 S2 SN2 S3 SN3 AOUT0 AOUTN0 AOUT1 AOUTN1 AOUT2 AOUTN2
+ P3 PN3 COUT COUTN VDD VSS
*        CIN  CINN B  BN  A  AN  CINTP CINTPN PC  PCN  CINT CINTN COUT COUTN S  SN  AOUT  AOUTN
XS0      CIN  CINN B0 BN0 A0 AN0 R1    RN1    PC0 PCN0 C1   CN1   COUT COUTN S0 SN0 AOUT0 AOUTN0
+ VDD VSS knurl_cuccaro_slice
XS1      C1   CN1  B1 BN1 A1 AN1 R2    RN2    PC1 PCN1 C2   CN2   R1   RN1   S1 SN1 AOUT1 AOUTN1
+ VDD VSS knurl_cuccaro_slice
XS2      C2   CN2  B2 BN2 A2 AN2 C3    CN3    PC2 PCN2 C3   CN3   R2   RN2   S2 SN2 AOUT2 AOUTN2
+ VDD VSS knurl_cuccaro_slice
XM       C3   CN3  B3 BN3 A3 AN3 S3 SN3 P3 PN3 VDD VSS knurl_cuccaro_msb
.ends knurl_cuccaro4
