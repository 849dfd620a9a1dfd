* knurl_xor2_1 / knurl_xor2_2: transmission-gate XOR with a restoring output, hand-written.
* AN = not A, BN = not B; Y = B ? A : AN (two transmission gates, Y = A xnor B); X = not Y.
* NMOS W 0.56 um, PMOS W 0.96 um, L 0.13 um; bodies NMOS VSS, PMOS VDD (the tap cells tie them).
.subckt knurl_xor2_1 A B X VDD VSS
* input inverters
XN1 AN A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP1 AN A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN2 BN B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP2 BN B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* TG1 passes A while B = 1, TG2 passes AN while B = 0
XN3 Y B A VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP3 Y BN A VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN4 Y BN AN VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP4 Y B AN VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* restoring output inverter
XN5 X Y VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP5 X Y VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
.ends knurl_xor2_1

.subckt knurl_xor2_2 A B X VDD VSS
* input inverters
XN1 AN A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP1 AN A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN2 BN B VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP2 BN B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* TG1 passes A while B = 1, TG2 passes AN while B = 0
XN3 Y B A VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP3 Y BN A VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN4 Y BN AN VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP4 Y B AN VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
* restoring output inverter
XN5 X Y VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP5 X Y VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN6 X Y VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XP6 X Y VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
.ends knurl_xor2_2

