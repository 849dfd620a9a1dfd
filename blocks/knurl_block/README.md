# knurl_block: every knurl cell in a routed block

`python -m knurl.block` (profiles `full`, the report's, and `ci`, the tests': same design, smaller
die) generates the Verilog, builds every lab's reference cells into GDS, runs ORFS on ihp-sg13g2
with this folder's `config.mk` and signs off on the merged GDS (kit DRC, kit LVS, rail parity,
OpenSTA at typ and slow). For the LVS our instances are flattened into the top (their pin
labels dropped): a restoring cell's two VSS rails are joined only by the rows outside it, so a
hierarchical compare would see two VSS pins against the schematic's one. Results go under `build/block/` (`--work`); `reports/block.md` and
`reports/block.png` are written for the full profile.

| file | what it does, and why |
|---|---|
| `design.py` | the Verilog, from `knurl.lab.all_labs()`: each logic cell twice between kit flip-flops (an LFSR feeds true pins, inverters the complement pins; outputs XORed in pairs into capture flip-flops, folded to `dout`); the fill cell once; no tap (the flow inserts it) |
| `config.mk` | our LEF / Liberty / GDS as ADDITIONAL_*; `ADDITIONAL_SITES = knurl_dh` (rows of our site on the even CoreSite rows); DIE/CORE_AREA (the kit's PDN wants a core of 100 um); kit fill cells only (its decaps break M1.b) |
| `constraint.sdc` | one clock (`KNURL_CLOCK_NS`), I/O delays of 20 % |
| `dont_touch.tcl` | before floorplan: supply pins connected, then `set_dont_touch` on every knurl instance (the resizer would swap `_1`/`_2` siblings, remove a buffer-like cell, or drop the fill cell as dead logic; dont_touch also stops `global_connect`, hence the connection first) |
| `make_tracks.tcl` | tracks at the tech LEF's pitches (Metal2 0.48, Metal1 0.42), which our pins are drawn on; the platform's are swapped and multiply the router's pin-access work |
| `post_pdn.tcl` | `pdn_keepout.tcl`, then `taps.tcl` |
| `pdn_keepout.tcl` | a placement blockage under each TopMetal1 stripe: the stripe's via stack to the Metal1 rails lands on Metal2 without regard to the cell below, and shorted our Metal2 lines to VDD (found by LVS; the router reported nothing) |
| `fill_fix.tcl` | after fill: removes a one-site `sg13g2_fill_1` with no tie-carrying neighbour (its lone pSD strip breaks pSD.k between two of our tapless cells; found by the kit DRC) |
| `pad_edge_pins.tcl` | one site of padding beside any of our cells with a signal pin on its left/right edge (lab 06's slice chains by abutment; two slices side by side shorted their carry pins), sourced by every step that legalises placement |
| `one_thread.tcl` | global placement on one thread (its threads spin on a loaded machine: 80 s on 8 threads, 0.06 s on one) |
| `taps.tcl` | `knurl_tap` in every `knurl_dh` row, no two more than 38.4 um apart (docs/frame.md), none in a blockage |
