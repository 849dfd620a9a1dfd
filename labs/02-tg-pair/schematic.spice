* knurl_tgpair: dual-line transmission-gate pair. Y follows A and YN follows AN while the
* command C = 1 (C high, CN low); both are cut off while C = 0. Hand-written W/L of LAB.md.
.subckt knurl_tgpair A AN C CN Y YN VDD VSS
XN1 A  C  Y  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 A  CN Y  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN2 AN C  YN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 AN CN YN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends knurl_tgpair
