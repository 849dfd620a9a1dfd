* Lab 16: lab 06's Cuccaro do-undo blocks in thick oxide (3.3 V), dual-line transmission gates, hand-written.
* PC / PCN is the power-clock pair of the last phase (LAB.md, the drive). AR / ARN is A restored
* onto it (AR takes PC while A = 1, PCN while A = 0): a copy of A that moves in the last phase, so
* that every gate controlled by P (which moves with A) passes a line of a later phase than P.
* Every device W 0.4u; L 0.45u (hv NMOS) and 0.4u (hv PMOS), the hv minimums (LAB.md). Bodies: NMOS to VSS (substrate), PMOS to VDD (NWell),
* tied by the tap cells. A transmission gate "Y takes X while G = 1" is an NMOS gated by G and a
* PMOS gated by GN between X and Y ("while G = 0": NMOS gated by GN, PMOS by G).

* knurl_hv_maj: P = A xor B (a Feynman gate on B), then a Fredkin gate on P swaps A and C:
* Q = P ? A : C, M = P ? C : A = MAJ(A, B, C), with A passed as AR (A restored). 32 transistors.
* P and PN are outputs and, inside, the control of the Fredkin gate.
.subckt knurl_hv_maj C CN B BN A AN PC PCN P PN Q QN M MN VDD VSS
* P takes A while B = 0
XN1  A      BN P      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP1  A      B  P      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* P takes AN while B = 1
XN2  AN     B  P      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP2  AN     BN P      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* PN takes AN while B = 0
XN3  AN     BN PN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP3  AN     B  PN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* PN takes A while B = 1
XN4  A      B  PN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP4  A      BN PN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AR takes PC while A = 1
XN5  PC     A  AR     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP5  PC     AN AR     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AR takes PCN while A = 0
XN6  PCN    AN AR     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP6  PCN    A  AR     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* ARN takes PCN while A = 1
XN7  PCN    A  ARN    VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP7  PCN    AN ARN    VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* ARN takes PC while A = 0
XN8  PC     AN ARN    VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP8  PC     A  ARN    VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* Q takes C while P = 0
XN9  C      PN Q      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP9  C      P  Q      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* Q takes AR while P = 1
XN10 AR     P  Q      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP10 AR     PN Q      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* M takes AR while P = 0
XN11 AR     PN M      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP11 AR     P  M      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* M takes C while P = 1
XN12 C      P  M      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP12 C      PN M      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* QN takes CN while P = 0
XN13 CN     PN QN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP13 CN     P  QN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* QN takes ARN while P = 1
XN14 ARN    P  QN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP14 ARN    PN QN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* MN takes ARN while P = 0
XN15 ARN    PN MN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP15 ARN    P  MN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* MN takes CN while P = 1
XN16 CN     P  MN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP16 CN     PN MN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
.ends knurl_hv_maj

* knurl_hv_uma: the undo block, every gate controlled by P: COUT = P ? CINTP : Q,
* AOUT = P ? Q : CINTP, S = P ? ~CINTP : Q. 24 transistors.
.subckt knurl_hv_uma P PN Q QN CINTP CINTPN COUT COUTN S SN AOUT AOUTN VDD VSS
* COUT takes Q while P = 0
XN1 Q      PN COUT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP1 Q      P  COUT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* COUT takes CINTP while P = 1
XN2 CINTP  P  COUT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP2 CINTP  PN COUT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AOUT takes CINTP while P = 0
XN3 CINTP  PN AOUT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP3 CINTP  P  AOUT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AOUT takes Q while P = 1
XN4 Q      P  AOUT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP4 Q      PN AOUT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* S takes Q while P = 0
XN5 Q      PN S      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP5 Q      P  S      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* S takes CINTPN while P = 1
XN6 CINTPN P  S      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP6 CINTPN PN S      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* COUTN takes QN while P = 0
XN7 QN     PN COUTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP7 QN     P  COUTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* COUTN takes CINTPN while P = 1
XN8 CINTPN P  COUTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP8 CINTPN PN COUTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AOUTN takes CINTPN while P = 0
XN9 CINTPN PN AOUTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP9 CINTPN P  AOUTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AOUTN takes QN while P = 1
XN10 QN     P  AOUTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP10 QN     PN AOUTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* SN takes QN while P = 0
XN11 QN     PN SN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP11 QN     P  SN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* SN takes CINTP while P = 1
XN12 CINTP  P  SN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP12 CINTP  PN SN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
.ends knurl_hv_uma

* knurl_hv_cuccaro_slice: MAJ's Feynman (P = A xor B, internal), A restored (AR) and four
* selectors on P: CINT = P ? CIN : AR (MAJ's carry), COUT = P ? CINTP : CIN, S = P ? ~CINTP : CIN,
* AOUT = P ? AR : CINTP (UMA with its Q input written out: Q = CIN where UMA reads it, P = 0).
* 44 transistors.
.subckt knurl_hv_cuccaro_slice CIN CINN B BN A AN CINTP CINTPN PC PCN CINT CINTN COUT COUTN S SN AOUT AOUTN VDD VSS
* P takes A while B = 0
XN1   A      BN P      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP1   A      B  P      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* P takes AN while B = 1
XN2   AN     B  P      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP2   AN     BN P      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* PN takes AN while B = 0
XN3   AN     BN PN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP3   AN     B  PN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* PN takes A while B = 1
XN4   A      B  PN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP4   A      BN PN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AR: A restored, a clocked inverter on AN between the clock lines (PMOS from PC, NMOS
* from PCN): AR follows PC while A = 1 and PCN while A = 0
XN5   PCN    AN AR     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP5   PC     AN AR     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* ARN: AN restored, the same inverter on A
XN6   PCN    A  ARN    VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP6   PC     A  ARN    VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* CINT takes AR while P = 0
XN7   AR     PN CINT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP7   AR     P  CINT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* CINT takes CIN while P = 1
XN8  CIN    P  CINT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP8  CIN    PN CINT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* COUT takes CIN while P = 0
XN9  CIN    PN COUT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP9  CIN    P  COUT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* COUT takes CINTP while P = 1
XN10 CINTP  P  COUT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP10 CINTP  PN COUT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* S takes CIN while P = 0
XN11 CIN    PN S      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP11 CIN    P  S      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* S takes CINTPN while P = 1
XN12 CINTPN P  S      VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP12 CINTPN PN S      VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AOUT takes CINTP while P = 0
XN13 CINTP  PN AOUT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP13 CINTP  P  AOUT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AOUT takes AR while P = 1
XN14 AR     P  AOUT   VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP14 AR     PN AOUT   VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* CINTN takes ARN while P = 0
XN15 ARN    PN CINTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP15 ARN    P  CINTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* CINTN takes CINN while P = 1
XN16 CINN   P  CINTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP16 CINN   PN CINTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* COUTN takes CINN while P = 0
XN17 CINN   PN COUTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP17 CINN   P  COUTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* COUTN takes CINTPN while P = 1
XN18 CINTPN P  COUTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP18 CINTPN PN COUTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* SN takes CINN while P = 0
XN19 CINN   PN SN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP19 CINN   P  SN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* SN takes CINTP while P = 1
XN20 CINTP  P  SN     VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP20 CINTP  PN SN     VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AOUTN takes CINTPN while P = 0
XN21 CINTPN PN AOUTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP21 CINTPN P  AOUTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
* AOUTN takes ARN while P = 1
XN22 ARN    P  AOUTN  VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XP22 ARN    PN AOUTN  VDD sg13_hv_pmos w=0.4u l=0.4u ng=1
.ends knurl_hv_cuccaro_slice
