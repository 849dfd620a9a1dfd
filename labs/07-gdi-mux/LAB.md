# Dual-line GDI 2:1 multiplexer (reversible 3x3 gate)

Draw `knurl_gdimux`, the 2:1 multiplexer of 'A Power Efficient GDI Technique for Reversible Logic Multiplexer of Emerging Nanotechnologies'
(the GDI paper; a Gate-Diffusion-Input cell) as a
reversible 3x3 gate in adiabatic dual-line pass-transistor logic, with true and complement
lines for every signal:

| S | A | B | G1 | Y | G2 |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 | 1 |
| 1 | 0 | 0 | 1 | 0 | 0 |
| 1 | 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 | 1 |

G1 = S, Y = S ? B : A, G2 = the other input (S ? A : B): a one-to-one map, a controlled swap of
A and B. G1 is the S line itself, passing through the cell as P = A does in the Feynman gate:
the S pin is the G1 output. Y and G2 are both kept as pins (G2 is the garbage output).

## What to draw
A GDI cell (the GDI paper, Table 1, MUX row) is one PMOS and one NMOS with a common gate G and
common drain OUT: the PMOS source is the input P, the NMOS source the input N. With G = S,
P = A and N = B it gives Y = S ? B : A. Each output line of this cell is that GDI cell and its
dual on the complement command (G = SN, N = A, P = B) in parallel, so every input reaches the
output through an NMOS and a PMOS side by side (a transmission gate), 16 transistors in all:
- Y  takes A  while S = 0 (PMOS gate S, NMOS gate SN) and B  while S = 1 (NMOS gate S, PMOS gate SN);
- G2 takes B  while S = 0 and A  while S = 1;
- YN takes AN while S = 0 and BN while S = 1; G2N takes BN while S = 0 and AN while S = 1.

| device | count | W (um) | L (um) |
|---|---|---|---|
| sg13_lv_nmos | 8 | 0.50 | 0.13 |
| sg13_lv_pmos | 8 | 0.50 | 0.13 |

S / SN are the command pair (the pass gates' controls): they are set before the data moves.
Pins follow `pins.toml` (Metal2 vertical tracks at x = 0.48 k): the true data lines in the
lower row, the complement lines on the same tracks in the upper row; S is labelled in the lower
row and SN in the upper row.

The middle (VDD) rail: a flow's power grid (the stock ihp-sg13g2 platform) lands via stacks on
every rail at any x, so no Metal2 may come within 0.355 um of a rail line (y = 0, 3.78, 7.56):
each row's Metal2 stays inside its row (lower y 0.355 .. 3.425, upper 4.135 .. 7.205), and no
signal metal crosses the middle rail. S and SN gate both rows, so they cross it under the rail,
in GatPoly through the gap between the two PMOS strips (lower PMOS zone ends at y 3.30, upper
starts at 4.26). Label each command once, in one row; the other row's gates reach it inside the
cell (docs/frame.md).

The reference is 10 sites wide: 4.80 x 7.56 = 36.29 um² (the lower row holds Y and G2, the
upper row YN and G2N; each row is one NMOS and one PMOS strip over the contacts A | Y | B | G2 | A,
with the gate columns between them). The two rows' PMOS gates line up with the same commands
(S, SN, S, SN), so each PMOS gate runs on through the gap into the other row's: four poly lines
under the rail, no pad and no extra area. Each row keeps its own S and SN Metal2 segments.

## Bodies, and what they cost in swing
True GDI ties each device's body to its own diffusion input (PMOS body = P, NMOS body = N),
which needs a twin-well or SOI process (the GDI paper, section 2). This is a bulk process: every
NMOS body is the one p-substrate, and the NWell is shared with the neighbours and tied to VDD
by the tap cells. So the wells stay at the kit's usual ties: **NMOS body VSS, PMOS body VDD**,
and the cell itself has no tie (tapless, double-height, tied by lab 01's `knurl_tap`).

The cost, measured with this lab's drive (below) on one GDI cell alone (gate S, P = A, N = B,
5 fF on OUT; `tests/test_2_lab07_gdi_mux.py` repeats the measurement and checks these figures): a
single device passes one level in full and stops a threshold short of the other. The table
gives the worst peak over the eight input combinations of the level each device passes badly
(the low through the PMOS, the high through the NMOS), and its share of the 500 mV amplitude;
the lab needs 90 %.

| corner | bodies | low through the PMOS | high through the NMOS |
|---|---|---|---|
| tt | VSS / VDD (this process) | 0.411 V (38 %) | 0.789 V (38 %) |
| tt | P / N inputs (true GDI) | 0.376 V (45 %) | 0.830 V (46 %) |
| ss | VSS / VDD (this process) | 0.366 V (47 %) | 0.817 V (43 %) |
| ss | P / N inputs (true GDI) | 0.490 V (22 %) | 0.734 V (27 %) |

With the bodies at the rails the stopped output stands about 0.8 V from its device's body (0.79
V above VSS through the NMOS, 0.79 V below VDD through the PMOS, at tt): that reverse body bias
raises the threshold, so the single GDI cell keeps only 38 % of the swing at tt, on either side
(at ss the hot devices' lower thresholds leave 43 to 47 %). Tying the bodies to the inputs,
where a process allows it, does not rescue it: each body then follows its own input, and when
the other device's input moves the opposite way, that device's body-to-output junction is
forward biased and pulls the output back (22 % at ss). That is why every output line here
carries the dual GDI cell on SN as well: twice the devices of the GDI paper's cell (4 instead of
2 a line), for the full amplitude (the reference's smallest margin is 100 % at tt and ss).

## The drive (how the simulation item drives your cell)
Every line rests at 0.6 V. The command pair S / SN ramps in the first quarter of each 1 us
pulse, holds, and ramps back in the last quarter: the true line up to 1.1 V for a 1 and down to
0.1 V for a 0, the complement line the other way. A / AN and B / BN pulse as triangles of 500 mV
inside the hold (peak at the half). Each output line carries 5 fF. At every pulse peak each
output line must stand at least 90 % of the amplitude on the right side of 0.6 V, and at the
quarter (commands set, data still at rest) within 10 % of 0.6 V, at tt (1.2 V, 25 C) and ss
(1.08 V, 125 C), on the R+C extraction of your layout. The expected outputs come from
`model.v` run in Icarus Verilog.

## How it is scored (`knurl check 07-gdi-mux`), 20 points each
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and with the kit's KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows: kit DRC clean; and no signal Metal1 within 0.09 um, nor Metal2 within
   0.105 um, of your cell's left or right side.

Frame rules: P-type Activ 0.18 from the left and right edges (so the grown pSD meets the
neighbour's), Activ inside the frame's zones, Metal2 tracks at x = 0.48 k and clear of the rail
lines by 0.355 um, no signal Metal1 within 0.09 um, nor Metal2 within 0.105 um, of the left or right edge.
