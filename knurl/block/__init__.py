"""The routed block: every library cell between kit flip-flops through OpenROAD-flow-scripts, then
sign-off on the merged GDS (the kit's DRC and LVS, OpenSTA at both corners, the rails' parity) and
reports/block.md. `python -m knurl.block` is `make block` (flow.py; railparity.py the rail check)."""
