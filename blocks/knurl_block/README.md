# knurl_block: every knurl cell in a routed block

`python -m knurl.block` (profiles `full`, the report's, and `ci`, the tests': same design, smaller
die) generates the Verilog, builds every lab's reference cells into GDS, runs ORFS on ihp-sg13g2
with this folder's `config.mk` and signs off on the merged GDS (kit DRC, kit LVS, rail parity,
OpenSTA at typ and slow). For the LVS our instances are flattened into the top (their pin
labels dropped): a restoring cell's two VSS rails are joined only by the rows outside it, so a
hierarchical compare would see two VSS pins against the schematic's one. Results go under `build/block/` (`--work`); `reports/block.md` and
`reports/block.png` are written for the full profile.

The flow is the stock ihp-sg13g2 platform of OpenROAD-flow-scripts as a client has it: its own
`pdn.tcl` (TopMetal1 stripes over our cells; the cells keep Metal2 out of the stacks' landings,
docs/frame.md), its own `make_tracks.tcl` (Metal2 at 0.42 um; every pin is reached at every offset,
tests/test_4_stock_flow.py), its own FILL_CELLS (sg13g2_fill_1, fill_2, decap_4, decap_8; our cells
carry the kit's pSD strip along their VSS rails, so a fill_1 beside one passes pSD.k), no placement
padding (no signal metal within 0.09 um of a cell's side edge). `knurl unmet` counts every setting of
`config.mk` past a library's entries (goal `flow-hooks`, `knurl.block.flow.flow_hooks`).

| file | what it does, and why |
|---|---|
| `design.py` | the Verilog, from `knurl.lab.library_labs()`: each logic cell between kit flip-flops (an LFSR feeds true pins, inverters the complement pins; outputs XORed in pairs into capture flip-flops, folded to `dout`); the fill cell once; no tap (the flow inserts it) |
| `config.mk` | a library's entries: our LEF / Liberty / GDS as ADDITIONAL_*, `ADDITIONAL_SITES = knurl_dh` (rows of our site on the even CoreSite rows) and `TAPCELL_TCL`; the design's own: DIE/CORE_AREA (the kit's PDN wants a core of 100 um), PLACE_DENSITY, OR_SEED; and the harness's two settings below |
| `tapcell.tcl` | TAPCELL_TCL: the platform's own step (`cut_rows`), then `taps.tcl`. Our logic cells are tapless and the platform inserts no taps (the kit's cells carry their own ties) |
| `taps.tcl` | `knurl_tap` in every `knurl_dh` row, no two more than 38.4 um apart (docs/frame.md), none in a placement blockage |
| `constraint.sdc` | one clock (`KNURL_CLOCK_NS`), I/O delays of 20 % |
| `dont_touch.tcl` | the harness, no geometry (PRE_FLOORPLAN_TCL): supply pins connected, then `set_dont_touch` on every knurl instance. The block instantiates every cell of the library by hand; the resizer would swap `_1`/`_2` siblings, remove a buffer-like cell or drop the fill cell as dead logic, and the block would no longer hold the library. dont_touch also stops `global_connect`, hence the connection first (the platform's own rules, as its pdn.tcl makes them later). A design that takes our cells from synthesis needs none of it |
| `one_thread.tcl` | the harness, no geometry (PRE_GLOBAL_PLACE[_SKIP_IO]_TCL): global placement on one thread (its threads spin on a loaded machine: 80 s on 8 threads, 0.06 s on one, same database) |
