# The SIM gate's time step

The dual-line decks (`knurl/signoff/sim.py`) run ngspice's `.tran STEP TSTOP 0 TMAX`: the print
step `STEP` is PERIOD / 400 (2.5 ns at 1 MHz) as before, and the largest internal step `TMAX`
is a tenth of a slot (PERIOD / 2N for a drive of N phases: 25 ns for two phases, 12.5 ns for
lab 11's four). Without a `TMAX`, ngspice bounds its step by the print step (the deck with
`TMAX = STEP` gives the same numbers to the last digit), so every pulse took 400 steps or
more whatever moved.

Why a slot: every line ramps over one slot and holds over the others, each PWL corner is a
breakpoint ngspice lands on, and the instants the checks read (a peak at the half of the pulse,
a rest at the start of an output's phase) are such corners. Between them ngspice's own
truncation-error control sets the step; the bound only stops it from striding across a whole
slot of slowly settling charge.

Measured on every dual-line cell, every input combination, against the deck bounded by the
print step (each cell's R+C extraction at commit 4c09c80, ngspice 45 on one thread, six runs side
by side on an 8-core machine: times compare within a row, not across machines). The
largest move is over every peak and rest check of the cell at that corner, as a fraction of the
drive's amplitude (0.5 V lv, 1.3 V hv); a check is right at 90 % of it.

| cell | corner | combinations | checks | step bounded by the print step | by a tenth of a slot | largest move of a measured value | verdicts changed |
|---|---|---|---|---|---|---|---|
| `knurl_tgpair` | tt | 4 | 16 | 0.5 s | 0.4 s | 0.009% | 0 |
| `knurl_tgpair` | ss | 4 | 16 | 0.4 s | 0.2 s | 0.012% | 0 |
| `knurl_feynman` | tt | 4 | 16 | 0.9 s | 0.5 s | 0.001% | 0 |
| `knurl_feynman` | ss | 4 | 16 | 0.7 s | 0.5 s | 0.002% | 0 |
| `knurl_fredkin` | tt | 8 | 64 | 2.0 s | 0.7 s | 0.009% | 0 |
| `knurl_fredkin` | ss | 8 | 64 | 2.6 s | 0.8 s | 0.005% | 0 |
| `knurl_toffoli` | tt | 8 | 32 | 2.0 s | 0.9 s | 0.001% | 0 |
| `knurl_toffoli` | ss | 8 | 32 | 1.2 s | 0.6 s | 0.002% | 0 |
| `knurl_maj` | tt | 8 | 96 | 3.2 s | 1.1 s | 0.019% | 0 |
| `knurl_maj` | ss | 8 | 96 | 2.8 s | 1.3 s | 0.007% | 0 |
| `knurl_uma` | tt | 8 | 96 | 1.9 s | 0.7 s | 0.014% | 0 |
| `knurl_uma` | ss | 8 | 96 | 2.2 s | 0.9 s | 0.006% | 0 |
| `knurl_cuccaro_slice` | tt | 16 | 256 | 10.2 s | 2.7 s | 0.066% | 0 |
| `knurl_cuccaro_slice` | ss | 16 | 256 | 9.6 s | 2.7 s | 0.074% | 0 |
| `knurl_gdimux` | tt | 8 | 64 | 1.2 s | 0.5 s | 0.008% | 0 |
| `knurl_gdimux` | ss | 8 | 64 | 2.3 s | 0.5 s | 0.005% | 0 |
| `knurl_cuccaro4` | tt | 512 | 18432 | 955.4 s | 287.4 s | 0.009% | 0 |
| `knurl_cuccaro4` | ss | 512 | 18432 | 960.2 s | 273.1 s | 0.039% | 0 |
| `knurl_peres` | tt | 8 | 64 | 2.4 s | 0.6 s | 0.017% | 0 |
| `knurl_peres` | ss | 8 | 64 | 2.7 s | 0.6 s | 0.005% | 0 |
| `knurl_hv_feynman` | tt | 4 | 16 | 0.4 s | 0.2 s | 0.006% | 0 |
| `knurl_hv_feynman` | ss | 4 | 16 | 0.8 s | 0.2 s | 0.050% | 0 |
| `knurl_hv_fredkin` | tt | 8 | 64 | 2.6 s | 0.6 s | 0.020% | 0 |
| `knurl_hv_fredkin` | ss | 8 | 64 | 2.1 s | 0.7 s | 0.048% | 0 |
| `knurl_hv_maj` | tt | 8 | 96 | 4.0 s | 1.4 s | 0.159% | 0 |
| `knurl_hv_maj` | ss | 8 | 96 | 5.6 s | 0.7 s | 0.094% | 0 |
| `knurl_hv_uma` | tt | 8 | 96 | 3.4 s | 1.0 s | 0.017% | 0 |
| `knurl_hv_uma` | ss | 8 | 96 | 3.2 s | 0.9 s | 0.051% | 0 |
| `knurl_hv_cuccaro_slice` | tt | 16 | 256 | 8.9 s | 3.1 s | 0.068% | 0 |
| `knurl_hv_cuccaro_slice` | ss | 16 | 256 | 11.4 s | 3.5 s | 0.241% | 0 |

A fifth of a slot was faster still (lab 11: 183 s at tt, 173 s at ss) with every value within
0.095 % of the amplitude; a tenth keeps the smallest margin of every cell as the finer run gives
it to four digits, and costs lab 11's SIM item about 560 s of one core instead of about 1,900 s.

`tests/test_1_sim_step.py` holds the bound on every landing: lab 03 (two phases, tt), lab 06's
slice and lab 16's (three phases with a power clock, lv and hv, ss; lab 16's is the cell
furthest off above) and lab 11's first 8 combinations from idle (four phases, ss), each run both
ways: every peak and rest within 1 % of the amplitude and every verdict the same; and the
comparison fails just past 1 % on either side, and on a verdict that flips.

The gate's own marks are held just past on each side, the verdicts written in the tests and never
read from the code: a dual-line check at 90.1 % of the amplitude passes and at 89.9 % fails, for a
peak high and low, a rest and an isolated line that must hold, at the lv and hv levels
(`tests/test_1_sim_step.py`); a restoring output 1 % of the band inside its 10 % of VDD passes and
1 % outside fails, high and low, at 1.2 V and 1.08 V (`tests/test_2_restoring_labs.py`); the DC
test of a tap or fill, 1.01 nA fails and 0.99 nA passes (`tests/test_1_frame.py`, docs/frame.md).
