# Phase skew between command and data pulses: 11-cuccaro-4bit, tt

`python -m knurl.reports.skew` (`make skew`). The reference's R+C extraction between tap cells, 32 input combinations at 1 MHz (the SIM item's drive), the command pairs (B) moved by the skew (positive: the data late against the command, as 'A Review on Performances of Reversible Ripple-Carry Adders' counts its dephasing, Figs. 8 and 9). Peak: wrong logic value at the half of the pulse, of 576 line checks; rest: a line not back within 10 % of the amplitude at the start of its phase (charge left over); cases: input combinations with any wrong peak. Energy: everything the sources deliver (lines, clocks, VDD) per pulse.

| skew (% of period) | wrong peaks | cases wrong | wrong rests | energy per cycle (fJ) | ngspice (s) |
|---|---|---|---|---|---|
| +0 | 0 | 0 | 0 | 3.35 | 48 |
| +25 | 0 | 0 | 0 | 292.20 | 46 |
| -25 | 0 | 0 | 0 | 283.38 | 48 |
| +40 | 0 | 0 | 0 | 455.42 | 45 |
| -40 | 0 | 0 | 0 | 455.62 | 44 |
