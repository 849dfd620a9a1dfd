# Lab 11 backwards: the adder driven from its outputs

`python -m knurl.reports.backward`. 'A Review on Performances of Reversible Ripple-Carry Adders' (the review) and the 4-bit adder chip-test paper drive their chip from S, A and C_out and read b = S - A. Two measurements.

## 1. The reference cell (lab 06's slices)

Transistor terminals on each input line of knurl_cuccaro4 (Magic LVS extraction): a line with no source or drain is reached by no channel, so nothing driven on the outputs can set it.

| line | gate terminals | source/drain terminals |
|---|---|---|
| A3 | 0 | 4 |
| AN3 | 0 | 4 |
| A2 | 2 | 4 |
| AN2 | 2 | 4 |
| A1 | 2 | 4 |
| AN1 | 2 | 4 |
| A0 | 2 | 4 |
| AN0 | 2 | 4 |
| B3 | 4 | 0 |
| BN3 | 4 | 0 |
| B2 | 4 | 0 |
| BN2 | 4 | 0 |
| B1 | 4 | 0 |
| BN1 | 4 | 0 |
| B0 | 4 | 0 |
| BN0 | 4 | 0 |
| CIN | 0 | 6 |
| CINN | 0 | 6 |

Gate-only lines: B3, BN3, B2, BN2, B1, BN1, B0, BN0. The difference b would have to appear on B0..B3: it cannot. (A reaches the outputs only through the restore's inverters, whose outputs AR are gate-driven, and through lab 06's fan-out of CIN into three selectors.)

## 2. The documents' network, every control passing through (schematic level, tt)

| direction | drive | combinations | line checks | wrong peaks | wrong rests | worst rest (V from 0.6) | true lines failing rest | ngspice (s) |
|---|---|---|---|---|---|---|---|---|
| forwards | one phase | 64 | 1152 | 0 | 1134 | 0.195 | AOUT0 AOUT1 AOUT2 COUT P3 S0 S1 S2 S3 | 917 |
| forwards | nested | 64 | 1152 | 0 | 892 | 0.500 | AOUT0 AOUT1 AOUT2 S0 S1 S2 S3 | 988 |
| backwards | one phase | 64 | 1024 | 0 | 1008 | 0.195 | A0 A1 A2 B0 B1 B2 B3 CIN | 921 |
| backwards | nested | 64 | 1024 | 0 | 773 | 0.500 | A0 A1 A2 B0 B1 B2 B3 CIN | 1121 |

Drives: one phase, every input pair pulses together (as the review and the chip-test paper drive theirs); nested, lab 06's drive with the first gate's control first: forwards A (phase 0), B (1), CIN (2); backwards C_out (0), S (1), the ancillas (2); outputs checked at rest at the start of the last phase (P3 of phase 1). Limits as the SIM item: peak at least 0.45 V from 0.6 V on the right side, rest within 0.05 V.
