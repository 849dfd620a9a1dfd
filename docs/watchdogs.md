# Watchdogs: hang guards, never verdicts

Every tool knurl starts goes through `knurl.tools.run`. Each tool has a watchdog
(`tools.WATCHDOG`, seconds); a caller whose runs grow with their input sets it by count instead
(`signoff.sim.deck_timeout`: a minute per pulse of a dual-line deck, at least ngspice's own), and the
routed block's kit DRC, the largest DRC knurl runs, has one of its own (`block.flow.BLOCK_DRC_WATCHDOG`).
A run past its watchdog is killed with every process it started and raises `tools.ToolHang`,
which names the tool. No gate scores it: `signoff.gates._guard`, the damage suite and the block let it
through, and the command prints one line and exits 2 (tests/test_1_tools.py plants a netgen that
never ends). What a gate decides is decided by counts: checks, markers, devices, combinations.

Each watchdog is at least ten times the longest run of its tool measured on two cores. Every test
session prints this table for its own run at its end ("tool runs against their watchdogs"); this
one is from a clean clone's `.ci/run` pinned to two cores (`taskset -c 0,1`, commit ff6b34b, two
pytest workers of one core each), where the longest runs of a kind happen:

| tool | watchdog (s) | runs | longest run (s) | which | watchdog / longest |
|---|---|---|---|---|---|
| ngspice, lab 11's 512-pulse decks | 30,720 (60 x 512) | 2 | 718.4 | `logic_tt.cir` | 42.8 |
| ngspice, every other deck | 1,200 | 315 | 13.8 | a `logic_ss.cir` | 87 |
| ORFS, one stage (ci profile, `NUM_CORES` 1) | 7,200 | 9 | 324.4 | `make route` | 22 |
| kit DRC, the routed block | 7,200 | 1 | 43.0 | knurl_block | 167 |
| kit DRC, the abutment array | 1,800 | 1 | 28.9 | knurl_abutarray | 62 |
| kit DRC, a cell in its contexts | 1,800 | 51 | 17.8 | drc_knurl_cuccaro4 | 101 |
| kit LVS, a cell / the block | 900 | 116 | 6.2 | knurl_block | 145 |
| magic | 600 | 622 | 0.7 | `draw_knurl_cuccaro4.tcl` | 833 |
| netgen | 300 | 115 | under 0.05 | | > 6,000 |
| iverilog / vvp | 60 | 154 each | 0.1 | `model.v` | 600 |
| openroad (rail parity, write_cdl) | 900 | 3 | 0.4 | rail parity | 2,000 |
| sta | 600 | 2 | 0.2 | `sta_typ.tcl` | 3,500 |

(That run gave the array's DRC 3,600 s and the block's LVS 7,200 s; both now take their tool's
watchdog, 62x and 145x their runs.)

OpenROAD's pin access (`knurl.block.stock.pin_access`, tests/test_4_stock_flow.py) grows with the
cell: its watchdog is 20 s per pin per placement (28 placements a cell), not the tool's 900 s.
On a clean clone's `.ci/run` pinned to two cores (commit 5d75e6c) the longest was
knurl_cuccaro_slice (18 pins): 726.6 s under 10,080 s (13.9x); knurl_maj 240.0 s under 7,840 s
(32.7x), knurl_uma 169.8 s under 6,720 s (39.6x), every other cell under 112 s (50x or more).
The test takes 1,772 s of one worker: the longest of the suite (its run, 52.4 minutes in all).

Runs outside the test suite, measured the same way:
- `make views` (the library's characterisation, ngspice watchdog 1,200 s): the longest deck took
  59.4 s on six processes beside a two-core test run (20x).
- `make block` (the full profile on 3 cores): route 278 s and kit DRC 276 s under 7,200 s
  watchdogs (26x), LVS 34 s under 900 s (26x) (reports/block.md).
- `klayout` (the block's picture, `make block` only): watchdog 600 s.

The energy bench's long ngspice runs (a square drive on the extracted Feynman takes about 27
minutes) print their progress and have no watchdog; they hold one of the process's cores as every
tool run does.
