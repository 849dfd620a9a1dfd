# The energy lab: the 130 nm study's bench in ngspice

Modules: `knurl/energy/bench.py` (deck, ngspice, table, plot), `knurl/energy/deembed.py`
(numpy/scipy only), `knurl/energy/supply_noise.py` (rail report). Tests: `tests/test_6_energy.py`.
Source document: S. Burignat, A. De Vos, "Energy Consumption by Reversible Circuits in the
130 nm and 65 nm nodes" (2014), sections "Simple measurement setup" and "Energy consumption
extraction" ("the 130 nm study" below).

## The bench

Per line of the measured pair (both the true and the complement line):

    V1 --R_L (330 kOhm)-- V2 --[0 V sense]-- cell input
                          |
                     R_p 10 MOhm || C_p 15 pF to the mid level

- Supply and temperature per corner, from the kit's Liberty naming:
  `tt` = `mos_tt`, 1.20 V, 25 C; `ss` = `mos_ss`, 1.08 V, 125 C. Mid level = VDD/2
  (0.60 V at tt, 0.54 V at ss). NMOS bodies at VSS = 0, PMOS bodies/NWell at VDD; extra tie
  ports (`DrivenCell.ties`) get their own 0 V sense source.
- Drive, 500 mV excursion from the mid level (document: Vg = 500 mV):
  `triangle` up for T/2, down for T/2; `square` linear edges of T/100 starting at 0 and
  T/2, flat for T/2 - T/100; `sine` raised cosine, mid + A(1 - cos 2 pi f t)/2 (same peak);
  `sine-segment` the triangle with its three corners (start, peak, end) replaced by sine
  segments, each a quarter of a half period: the slope rises from 0 to full along a quarter
  sine and back, so the line current has no step; the straight part is steeper (by
  1 / (1 - 2c + 4c/pi) = 1.22 at c = 1/4) to keep the peak. A PWL of 400 points a period.
  `make drives` runs triangle, sine-segment and square at 200 and 500 Hz: reports/drives.md.
- Logic "1": true line of the measured pair goes up, complement down; logic "0" the
  reverse. The document sums the two (its eq. 8/9); so do we, over both lines of the pair.
- Other driven pairs (the Feynman's control A/AN): ideal sources, same waveform, same
  logic value as the measured pair (logic "1" run: A=1; logic "0" run: A=0).
- Outputs open, as in the document. Transient `tran T/N 3T 0 T/N`, N = 20000 by default;
  cycle 1 is start-up, cycles 2-3 are integrated.
- ngspice's own answer: `meas tran ... integ` of `v(V2)*i(sense)` (ground reference) and
  `(v(V2)-Vmid)*i(sense)` (mid reference), and of their positive parts.

## The extraction (from V1(t), V2(t) only)

Linear interpolation to a uniform grid of N samples per cycle; Savitzky-Golay order 3,
window 11, applied identically to V1 and V2 (and its derivative for dV2/dt);
i_RL = (V1-V2)/R_L, i_Rp = (V2-Vmid)/R_p, i_Cp = C_p dV2/dt, i_DUT = i_RL - i_Rp - i_Cp;
P = V2 i_DUT (ground reference, what ngspice's v*i is) and (V2-Vmid) i_DUT (mid reference:
the stored energy and the probe's return); trapezoidal integrals of the positive part
(injected) and negative part (recovered) over whole cycles, per cycle. Noise option:
Gaussian, rms in uV, independent on V1 and V2 per sample, seeded.

## Pass mark and why

Summed over logic "1" and "0" and both lines, extraction vs ngspice, both references:

| quantity | tolerance |
|---|---|
| net energy per cycle | 1 % relative |
| injected energy per cycle | 2 % relative |
| recovered energy per cycle | 1 % of the injected energy (absolute) |
| recovered ratio | 1 percentage point (absolute) |

Why: the extraction differs from the truth only where the sampled record cannot follow
the bench, at the triangle corners, where the C_p current (C_p x slope = 3 nA at 200 Hz,
steps sign) is ~300x the DUT current (~10 pA) and V2 lags V1 by R_L C_p = 5 us. Measured here
(200 Hz, tt, net error): N = 1000: +10.4 %; N = 2000: +2.9 %; N = 20000: +0.033 %. So at the
default N the 1 % net mark leaves a factor ~30 of margin yet still catches a step count an
order of magnitude too coarse, and catches any error in R_L, R_p or V_mid (a 1 % resistor
error alone moves the net energy by far more: the DUT gets ~5e-4 of the probe's loss).
Injected/recovered are split at zero crossings of P, where corner errors land, so they
get 2 %; recovered energy can be ~1e-19 J (mid reference at tt: a few 1e-20 J), so it is
judged against the injected energy, never relative to itself.

The four terms are not independent. The extraction's injected energy is its net plus its
recovered energy, so within the net mark (1 % of the net, which is less than the injected) and
the recovered mark (1 % of the injected) the injected energy is within 2 %; and the ratio then
stays within 1 point (the largest a random search over 2 million points inside both marks found
was 0.9997 points; injected 1.985 %). So the verdict turns on the net and recovered marks alone:
the injected and ratio terms never fail alone, and only say which part of the split is off. This
holds for a truth whose net energy is positive and an extraction whose recovered energy is not
negative, as every bench here gives.

Each term is held just past its mark (`tests/test_6_energy.py`, made-up energies, the marks as
this table states them written in the test, never read from the bench): net +-1.01 % fails and
+-0.99 % passes; recovered +-1.01 % of the injected fails and +-0.99 % passes; injected +-2.02 %
and ratio +-1.01 points are named beside a net or recovered term beyond its own, and +-1.98 % /
+-0.99 points are not; each on either reference while the other passes, and on each line of each
logic value in turn (the sum must hold it). An extraction that is no number fails every term it
enters; ngspice's energies that are no number or zero are an error, never a verdict.
A damaged copy of the bench with the net mark at 5 % and the injected at 10 % (the shared case
c-gate-limits) must get the verdicts of every case with a net or injected term beyond its mark
wrong.

What the probe correction proves: with i_Cp dropped, injected energy is off by +22600 %
(ground) and the ratio by 74 points: the test fails it. The NET energy stays within
0.03 %: C_p is lossless, so over whole cycles its energy cancels. A net-only check cannot
see a missing C_p correction; that is why the split is checked too.

## Measured (Feynman hand schematic of lab 03, 4 TGs, tt, triangle, N = 20000)

Sum of logic 1 + 0, both lines of B/BN, per cycle, extraction (ngspice in brackets):

| f | ref | injected | recovered | net | ratio | d_net |
|---|---|---|---|---|---|---|
| 200 Hz | ground | 76.68 fJ (76.62) | 19.87 fJ | 56.81 fJ (56.79) | 25.9 % | +0.033 % |
| 200 Hz | mid | 55.48 fJ | 1.5e-19 J | 55.48 fJ (55.47) | 0.00 % | +0.034 % |
| 500 Hz | ground | 30.80 fJ | 8.04 fJ | 22.76 fJ | 26.1 % | +0.033 % |
| 500 Hz | mid | 22.23 fJ | 1.7e-18 J | 22.23 fJ | 0.01 % | +0.034 % |

ngspice printed, line B, logic "1", 200 Hz, over 2 cycles: `epg = 7.66087e-14` (ground),
`epm = 2.81505e-14` (mid), i.e. 14.08 fJ per cycle mid reference (the issue said ~14 fJ).
Each run (two ngspice processes in parallel) takes 4.4-4.7 s.

What makes up our number: net energy x frequency is constant (14.08 fJ x 200 =
5.640 fJ x 500 = 2.8 pW), so it is leakage (junction and gate leakage of the line into the
bodies, constant power), not dynamic loss: fitting E = a/f + b to 200 and 500 Hz gives
b = 0.01 fJ. The stored, recoverable energy is tiny (a few fF x 0.25 V^2) and never shows
as negative power with mid reference, because the leakage current exceeds the
displacement current on the way down. The "recovered" energy with ground reference
(~26 %) is not stored energy: it is the complement line's leakage flowing back out while
V2 > 0 (the two references differ by Vmid x the net leakage charge). The document's
130 nm full-adder figures (200 Hz: 60 pJ injected, 50 recovered, 10 pJ net, 83 %; per
gate 2.5 pJ) are 2-3 orders above ours: it is a 40-transistor adder on a real board with
interconnect couplings and measured (not simulated) probe currents, and its energy is
capacitive-dominated; ours is a bare 8-transistor schematic with no parasitics.

The Feynman is symmetric under A<->AN, B<->BN, Q<->QN, so logic "0" on B gives exactly
logic "1" on BN: the logic-0 and logic-1 runs print the same numbers swapped.

Other runs (same bench, N = 20000 unless stated):
- sine 200 Hz: passes, d_net -0.001 %; mid net 70.79 fJ.
- square 200 Hz, N = 20000: FAILS the mark on the ground reference (injected +2.6 %,
  recovered +1.9 % of injected, ratio +1.6 points; net +0.77 % passes); mid passes.
  At N = 200000 (51 s) it passes (d_net +0.057 %, d_inj +0.067 %). Square drive needs
  N >= 200000: its T/100 edges put the C_p current step inside a few samples.
- ss 200 Hz / 500 Hz: pass; mid net 815.9 / 326.6 fJ; ground-reference "ratio" 157 %
  (recovered > injected), the same look as the document's 130 nm logic "0" rows, and for
  the same kind of reason here: leakage returning, not stored energy.
- 2 Hz: N = 20000 passes (d_net +0.015 %, 5.7 s); N = 200000 (45.6 s) gives +0.0003 %.
- Probe noise: 10 uV rms already puts the injected energy off by x8.6 (the C_p dV/dt
  term amplifies sample noise); 100 uV: x92, net -32 %. A real scope cannot resolve this.

Disagreement with the issue's notes: at N = 1000 / 2000 we see +10 % / +2.9 % net error,
not 0.6-1 % / 0.2 %. At N = 20000 both agree (< 0.05 %).

## Supply-noise report (square drive, 200 Hz, tt; 00, 01, 10, 11 one per period)

Adiabatic cell: lines rest at mid, pulse to mid +-0.5 V. Kit `sg13g2_xor2_1`: full swing
0..VDD, back to 0 between pulses, outputs open. `.option method=gear` (trapezoidal rang
on 100 ps edges and corrupted the integral of |i|). Per period:

| cell | rail | peak | charge net | charge of abs(i) |
|---|---|---|---|---|
| knurl_feynman | VDD | 5.2 pA | 0.20 fC | 0.33 fC |
| knurl_feynman | VSS | 6.6 pA | 0.013 fC | 0.16 fC |
| knurl_feynman | inputs (sum) | 227 pA | -0.19 fC | 223 fC |
| sg13g2_xor2_1, T/100 edges | VDD | 21.5 uA | 159 pC | 159 pC |
| sg13g2_xor2_1, 100 ps edges | VDD | 171 uA | 0.69 pC | 0.69 pC |
| sg13g2_xor2_1, 100 ps edges | VSS | 170 uA | 0.52 pC | 0.52 pC |

With the adiabatic cell's own slow edges (50 us) the CMOS gate crowbars and its rail
charge is short-circuit current; `restoring_edge=100e-12` gives logic-like edges.
The pass-transistor cell's rails carry only well/junction leakage; its logic charge comes
from the input lines.
