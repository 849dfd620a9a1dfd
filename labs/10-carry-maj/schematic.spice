* knurl_maj3_1 / knurl_maj3_2: carry-majority X = AB + AC + BC, hand-written.
* Mirror carry stage CON = not(AB + C(A+B)), then an output inverter (two fingers in _2).
* NMOS W 0.56 um, PMOS W 0.96 um, L 0.13 um. Bodies: NMOS VSS, PMOS VDD (the tap cells tie them).
.subckt knurl_maj3_1 A B C X VDD VSS
* series half: CON -B- m -A- VSS
XN1 CON B m   VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN2 m   A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP1 CON B mp  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP2 mp  A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* parallel half: CON -C- n2, n2 -A- VSS, n2 -B- VSS
XN4 CON C n2  VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN5 n2  B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN6 n2  A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP4 CON C p2  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP5 p2  B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP6 p2  A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* output inverter
XN3 X CON VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP3 X CON VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
.ends knurl_maj3_1

.subckt knurl_maj3_2 A B C X VDD VSS
XN1 CON B m   VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN2 m   A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP1 CON B mp  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP2 mp  A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN4 CON C n2  VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN5 n2  B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN6 n2  A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP4 CON C p2  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP5 p2  B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP6 p2  A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* output inverter, two fingers
XN3 X CON VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XN7 X CON VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP3 X CON VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP7 X CON VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
.ends knurl_maj3_2
