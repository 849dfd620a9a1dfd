# Dual-line Feynman gate, thick oxide (3.3 V)

Draw `knurl_hv_feynman`: lab 03's reversible Feynman (controlled-NOT) gate, P = A, Q = A xor B,
QN its complement, in adiabatic dual-line pass-transistor logic, with the kit's thick-oxide
devices in the hv frame (`knurl.frame.HV`; lab 13 explains what changes).

## What to draw
Four transmission gates (eight transistors), as in lab 03:
- Q  takes B  while A = 0 (NMOS gate AN, PMOS gate A) and BN while A = 1 (NMOS gate A, PMOS gate AN);
- QN takes BN while A = 0 and B while A = 1.

| device | count | W (um) | L (um) |
|---|---|---|---|
| sg13_hv_nmos | 4 | 0.50 | 0.45 |
| sg13_hv_pmos | 4 | 0.50 | 0.40 |

NMOS bodies are the substrate (VSS), PMOS bodies the NWell (VDD, 3.3 V); the cell is tapless, the
hv taps of lab 13 tie them. Pins follow `pins.toml` (lab 03's, each labelled in one row). The
middle (VDD) rail is lab 03's too: no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56),
so A, AN, B and BN cross the VDD rail under it, in GatPoly or P+ Activ between the PMOS strips.
Keep the transistors' Activ inside the hv zones (NMOS 0.60 .. 1.19, PMOS 2.43 .. 3.20 in the lower
row, mirrored above; only a P+ bridge from one PMOS strip to the other leaves them) and mind the
hv rules: gates 0.45 / 0.40 long, still 0.11 from a contact (lab 03's 0.48 column pitch leaves
0.175), pSD grown 0.40 around a PFET gate.
The reference is lab 03's floor plan, 6 sites: 2.88 x 7.56 = 21.77 um² (lab 03's is the same);
its reference.py says what the hv rules change in it (the wider PMOS gates move the PMOS contacts
off the tracks, and the B bridge runs 0.345 um from the edge, as no lv kit cell abuts an hv one).

## The drive (how the simulation item drives your cell)
As lab 03's, at the hv levels (`[drive]` in pins.toml): every line rests at 1.65 V (half of
3.3 V) and pulses 1.3 V away from it, the true line to 2.95 V for a 1 and to 0.35 V for a 0, the
complement the other way; one 1 us pulse per input combination, A / AN ramping in the first
quarter, B / BN a triangle inside the hold; 5 fF on each output line.
Why 1.3 V (measured with this SIM item on the R+C extracted references): the transmission-gate
cells pass from 0.9 V (this Feynman fails at 0.8 V: its pass gates see Vgs ~ A against hv
thresholds raised by 1.65 V of body bias and leave the previous pulse's charge on the outputs at
the rest instant); lab 16's slice, whose clocked inverters restore A with one device on, needs
1.1 V (at 1.0 V CINTN rests 0.11 V off). 1.3 V leaves 0.2 V over the worst cell and is the largest
round value keeping every line inside the ss supply (1.65 + 1.3 = 2.95 < 3.0 V). All hv labs use it (`knurl.devices.HV`).
Checks, at tt (3.3 V, 25 C) and ss (3.0 V, 125 C; the kit's 3.3 V I/O corners, mos_tt / mos_ss
of `cornerMOShv.lib`), on the R+C extraction: at the quarter every output line within 10 % of the
amplitude (0.13 V) of 1.65 V; at the peak at least 90 % of it on the right side (>= 2.82 V for a 1,
<= 0.48 V for a 0). The expected outputs come from `model.v` in Icarus Verilog.

## How it is scored (`knurl check 14-hv-feynman`), 20 points each
1. DRC: the kit's `run_drc.py --no_density` on your cell between two hv taps: zero errors.
2. LVS: your cell between hv taps against `schematic.spice`, with netgen and the kit's KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, between hv taps, rows above and below: DRC
   clean (no kit cell: they are lv, lab 13 says why); and no signal Metal1 within 0.09 um, nor
   Metal2 within 0.105 um, of your cell's left or right side.

## The energy lab
`knurl energy 14-hv-feynman --shape triangle --freq 200` runs the bench of
'Energy Consumption by Reversible Circuits in the 130 nm and 65 nm nodes' on this cell at
the hv levels (mid 1.65 V, 1.3 V triangle, 3.3 V supply, hv models).

Measured on the reference (tt, triangle, 200 Hz, 20000 steps a cycle, 6 s), per cycle, logic
1 + 0, both lines of B / BN: injected 62.5 fJ, recovered 62.0 fJ, net 0.49 fJ (ground reference;
99.2 % recovered). The drawing before the VDD-rail rule took 55.2 / 54.9 /
0.34 fJ: B and BN now also charge the junction of their P+ bridges under the rail (each bridged
PMOS diffusion extracts at 0.72 um² and 6.1 um of edge, against 0.29 um² and 2.2 um before).
Lab 03's lv Feynman on the same bench: 77.0 / 20.1 / 56.8 fJ, its net mostly leakage, which thick
oxide almost removes. The bench's own check (the extraction from V1, V2 against ngspice's
integral) passes on the injected (+0.9 %, mark 2 %) and recovered (0.7 % of the injected, mark
1 %) energy but not on the net (+41 %, mark 1 %), so `knurl energy` exits 1: a net of 0.5 fJ is
about 0.8 % of the injected energy, at the bench's resolution (on the earlier drawing ngspice's own
net moved by ~0.15 fJ between 20000, 60000 and 200000 steps; abstol, reltol 1e-4 and vntol leave
it). The hv net energy at 200 Hz is below what this bench resolves.
