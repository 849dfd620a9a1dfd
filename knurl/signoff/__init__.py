"""Sign-off: the five gates `knurl check` scores a cell on (DRC, LVS, SIM, PINS, ABUT), the kit's
DRC and LVS runs, Magic extraction and the logic benches (dual-line and restoring) behind them,
and the tap and probe cells every context puts a cell between. gates.py is where a lab is judged."""
