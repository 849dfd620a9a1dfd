* knurl_hv_feynman: dual-line Feynman gate in thick oxide (3.3 V), P = A, Q = A xor B.
* Four transmission gates, hand-written: W and L are the design values of LAB.md (hv minimum
* lengths: NMOS 0.45u, PMOS 0.4u). Q takes B when A=0 and BN when A=1; QN the complements.
* Bodies: NMOS to VSS (substrate), PMOS to VDD (NWell), tied by the hv tap cells.
.subckt knurl_hv_feynman A AN B BN Q QN VDD VSS
* Q side
XN1 B  AN Q  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP1 B  A  Q  VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XN2 BN A  Q  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP2 BN AN Q  VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
* QN side
XN3 BN AN QN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP3 BN A  QN VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XN4 B  A  QN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP4 B  AN QN VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
.ends knurl_hv_feynman
