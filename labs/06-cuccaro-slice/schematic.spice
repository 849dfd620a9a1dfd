* Lab 06: the Cuccaro do-undo blocks, dual-line transmission gates, hand-written.
* Every device W 0.4u L 0.13u (LAB.md). Bodies: NMOS to VSS (substrate), PMOS to VDD (NWell),
* tied by the tap cells. A transmission gate "Y takes X while G = 1" is an NMOS gated by G and a
* PMOS gated by GN between X and Y ("while G = 0": NMOS gated by GN, PMOS by G).

* knurl_maj: P = A xor B (a Feynman gate on B), then a Fredkin gate on P swaps A and C:
* Q = P ? A : C, M = P ? C : A = MAJ(A, B, C). 24 transistors. P and PN are outputs and,
* inside, the control of the Fredkin gate.
.subckt knurl_maj C CN B BN A AN P PN Q QN M MN VDD VSS
* P takes A while B = 0
XN1 A      BN P      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1 A      B  P      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* P takes AN while B = 1
XN2 AN     B  P      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP2 AN     BN P      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* PN takes AN while B = 0
XN3 AN     BN PN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP3 AN     B  PN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* PN takes A while B = 1
XN4 A      B  PN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP4 A      BN PN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* Q takes C while P = 0
XN5 C      PN Q      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP5 C      P  Q      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* Q takes A while P = 1
XN6 A      P  Q      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP6 A      PN Q      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* M takes A while P = 0
XN7 A      PN M      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP7 A      P  M      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* M takes C while P = 1
XN8 C      P  M      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP8 C      PN M      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* QN takes CN while P = 0
XN9 CN     PN QN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP9 CN     P  QN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* QN takes AN while P = 1
XN10 AN     P  QN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP10 AN     PN QN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* MN takes AN while P = 0
XN11 AN     PN MN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP11 AN     P  MN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* MN takes CN while P = 1
XN12 CN     P  MN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP12 CN     PN MN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends knurl_maj

* knurl_uma: the undo block, every gate controlled by P: COUT = P ? CINTP : Q,
* AOUT = P ? Q : CINTP, S = P ? ~CINTP : Q. 24 transistors.
.subckt knurl_uma P PN Q QN CINTP CINTPN COUT COUTN S SN AOUT AOUTN VDD VSS
* COUT takes Q while P = 0
XN1 Q      PN COUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1 Q      P  COUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUT takes CINTP while P = 1
XN2 CINTP  P  COUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP2 CINTP  PN COUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUT takes CINTP while P = 0
XN3 CINTP  PN AOUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP3 CINTP  P  AOUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUT takes Q while P = 1
XN4 Q      P  AOUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP4 Q      PN AOUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* S takes Q while P = 0
XN5 Q      PN S      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP5 Q      P  S      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* S takes CINTPN while P = 1
XN6 CINTPN P  S      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP6 CINTPN PN S      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUTN takes QN while P = 0
XN7 QN     PN COUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP7 QN     P  COUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUTN takes CINTPN while P = 1
XN8 CINTPN P  COUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP8 CINTPN PN COUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUTN takes CINTPN while P = 0
XN9 CINTPN PN AOUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP9 CINTPN P  AOUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUTN takes QN while P = 1
XN10 QN     P  AOUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP10 QN     PN AOUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* SN takes QN while P = 0
XN11 QN     PN SN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP11 QN     P  SN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* SN takes CINTP while P = 1
XN12 CINTP  P  SN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP12 CINTP  PN SN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends knurl_uma

* knurl_cuccaro_slice: MAJ's Feynman (P = A xor B, internal) and four selectors on P:
* CINT = P ? CIN : A (MAJ's carry), COUT = P ? CINTP : CIN, S = P ? ~CINTP : CIN,
* AOUT = P ? A : CINTP (UMA with its Q input written out: Q = CIN where UMA reads it, P = 0).
* 40 transistors.
.subckt knurl_cuccaro_slice CIN CINN B BN A AN CINTP CINTPN CINT CINTN COUT COUTN S SN AOUT AOUTN VDD VSS
* P takes A while B = 0
XN1 A      BN P      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1 A      B  P      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* P takes AN while B = 1
XN2 AN     B  P      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP2 AN     BN P      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* PN takes AN while B = 0
XN3 AN     BN PN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP3 AN     B  PN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* PN takes A while B = 1
XN4 A      B  PN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP4 A      BN PN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* CINT takes A while P = 0
XN5 A      PN CINT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP5 A      P  CINT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* CINT takes CIN while P = 1
XN6 CIN    P  CINT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP6 CIN    PN CINT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUT takes CIN while P = 0
XN7 CIN    PN COUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP7 CIN    P  COUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUT takes CINTP while P = 1
XN8 CINTP  P  COUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP8 CINTP  PN COUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* S takes CIN while P = 0
XN9 CIN    PN S      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP9 CIN    P  S      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* S takes CINTPN while P = 1
XN10 CINTPN P  S      VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP10 CINTPN PN S      VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUT takes CINTP while P = 0
XN11 CINTP  PN AOUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP11 CINTP  P  AOUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUT takes A while P = 1
XN12 A      P  AOUT   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP12 A      PN AOUT   VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* CINTN takes AN while P = 0
XN13 AN     PN CINTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP13 AN     P  CINTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* CINTN takes CINN while P = 1
XN14 CINN   P  CINTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP14 CINN   PN CINTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUTN takes CINN while P = 0
XN15 CINN   PN COUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP15 CINN   P  COUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* COUTN takes CINTPN while P = 1
XN16 CINTPN P  COUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP16 CINTPN PN COUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* SN takes CINN while P = 0
XN17 CINN   PN SN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP17 CINN   P  SN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* SN takes CINTP while P = 1
XN18 CINTP  P  SN     VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP18 CINTP  PN SN     VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUTN takes CINTPN while P = 0
XN19 CINTPN PN AOUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP19 CINTPN P  AOUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* AOUTN takes AN while P = 1
XN20 AN     P  AOUTN  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP20 AN     PN AOUTN  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends knurl_cuccaro_slice
