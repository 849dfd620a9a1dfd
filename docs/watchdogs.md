# Watchdogs: hang guards, never verdicts

Every tool knurl starts goes through `knurl.tools.run`. Each tool has a watchdog
(`tools.WATCHDOG`, seconds); a caller whose runs grow with their input sets it by count instead
(`sim.deck_timeout`: a minute per pulse of a dual-line deck, at least ngspice's own), and the
block's kit DRC and LVS and the abutment array's DRC have one of their own (`block.BLOCK_WATCHDOG`,
`abutarray.ARRAY_DRC_WATCHDOG`). A run past its watchdog is killed with every process it started
and raises `tools.ToolHang`, which names the tool. No gate scores it: `gates._guard`, the damage
suite and the block let it through, and the command prints one line and exits 2
(tests/test_tools.py plants a netgen that never ends). What a gate decides is decided by counts:
checks, markers, devices, combinations.

Each watchdog is at least ten times the longest run of its tool measured on two cores. Every test
session prints the table below for its own run at its end ("tool runs against their watchdogs");
this one is from a clean clone's `.ci/run` pinned to two cores (`taskset -c 0,1`, commit 5e6738f,
two pytest workers of one core each; the watchdogs then: kit DRC 3,600 s for the block, ORFS
3,600 s, now 7,200), where the longest runs of a kind happen. Where only the least ratio of a kind
was printed, the longest run is bounded by it:

| tool | watchdog | runs | longest run (s) | which | watchdog / longest |
|---|---|---|---|---|---|
| ngspice, lab 11's 512-pulse deck | 30,720 (60 x 512) | 2 | 737.9 | lab 11, `logic_tt.cir` | 41.6 |
| ngspice, every other deck | 1,200 | 324 | at most 28.8 | | at least 41.6 |
| ORFS, one stage (ci profile, `NUM_CORES` 1) | 7,200 | 9 | 346.1 | `make route` | 20.8 |
| kit DRC, the block | 7,200 | 1 | 55.7 | knurl_block | 129 |
| kit DRC, the abutment array | 3,600 | 1 | at most 55.7 | | at least 64 |
| kit DRC, a cell in its contexts | 1,800 | 53 | at most 27.9 | | at least 64 |
| kit LVS, a cell | 900 | 117 | 4.6 | ctx_knurl_maj | 194 |
| kit LVS, the block | 7,200 | 1 | 6.9 | knurl_block | 1,000 |
| magic | 600 | 639 | 0.7 | `draw_knurl_fill.tcl` | 822 |
| netgen | 300 | 117 | under 0.05 | | > 6000 |
| iverilog / vvp | 60 | 181 each | 0.1 | `model.v` | 600 |
| openroad (rail parity, write_cdl) | 900 | 3 | 0.6 | rail parity | 1,400 |
| sta | 600 | 2 | 0.3 | `sta_typ.tcl` | 2,000 |

Runs outside the test suite, measured the same way:
- `make views` (the library's characterisation, ngspice watchdog 1,200 s): the longest deck took
  59.4 s on six processes beside a two-core test run (20x).
- `make block` (the full profile on 3 cores): route 278 s, kit DRC 276 s, LVS 34 s
  (reports/block.md), each under a 7,200 s watchdog (26x at least).
- `klayout` (the block's picture, `make block` only): watchdog 600 s.

The energy bench's long ngspice runs (a square drive on the extracted Feynman takes about 27
minutes) print their progress and have no watchdog; they hold one of the process's cores as every
tool run does.
