* knurl_fa_1 / knurl_fa_2: the 28-transistor mirror full adder, hand-written.
* Carry stage CON = not(AB + CI(A+B)), sum stage SN = not(ABC + CON(A+B+CI)); both outputs are
* inverted-and-restored by an output inverter: CO = not CON, S = not SN (two fingers each in _2).
* NMOS W 0.56 um, PMOS W 0.96 um, L 0.13 um; bodies NMOS VSS, PMOS VDD (the tap cells tie them).
.subckt knurl_fa_1 A B CI S CO VDD VSS
* carry stage: CON -A- m -B- VSS; CON -CI- n2; n2 -A- VSS; n2 -B- VSS (PMOS: the mirror)
XN1 CON A m VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN2 m B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN3 CON CI n2 VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN4 n2 A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN5 n2 B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP1 CON A mp VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP2 mp B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP3 CON CI p2 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP4 p2 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP5 p2 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* sum stage: SN -A- y -B- x -CI- VSS; SN -CON- n3; n3 -A- VSS; n3 -B- VSS; n3 -CI- VSS
XN6 SN A y VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN7 y B x VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN8 x CI VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN9 SN CON n3 VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN10 n3 A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN11 n3 B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN12 n3 CI VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP6 SN A yp VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP7 yp B xp VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP8 xp CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP9 SN CON p3 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP10 p3 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP11 p3 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP12 p3 CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* output inverters
XN13 CO CON VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP13 CO CON VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN14 S SN VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP14 S SN VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
.ends knurl_fa_1

.subckt knurl_fa_2 A B CI S CO VDD VSS
* carry stage: CON -A- m -B- VSS; CON -CI- n2; n2 -A- VSS; n2 -B- VSS (PMOS: the mirror)
XN1 CON A m VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN2 m B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN3 CON CI n2 VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN4 n2 A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN5 n2 B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP1 CON A mp VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP2 mp B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP3 CON CI p2 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP4 p2 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP5 p2 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* sum stage: SN -A- y -B- x -CI- VSS; SN -CON- n3; n3 -A- VSS; n3 -B- VSS; n3 -CI- VSS
XN6 SN A y VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN7 y B x VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN8 x CI VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN9 SN CON n3 VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN10 n3 A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN11 n3 B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN12 n3 CI VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP6 SN A yp VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP7 yp B xp VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP8 xp CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP9 SN CON p3 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP10 p3 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP11 p3 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP12 p3 CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* output inverters
XN13 CO CON VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP13 CO CON VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN14 S SN VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP14 S SN VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN15 CO CON VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP15 CO CON VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN16 S SN VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP16 S SN VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
.ends knurl_fa_2

