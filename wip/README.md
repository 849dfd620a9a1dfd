# Work in progress, not yet run by CI

`test_block.py` (issue 7, the routed block) is parked here too: the flow and its sign-off live in
`blocks/` and `knurl/block.py` (`python -m knurl.block`), and a full run on this machine reached
flow, DRC, LVS, rail parity and STA at typ and slow all passing, but the CI profile was still being
tuned when this landing was cut and was not run green in it. Move it back to `tests/` once
`python -m knurl.block --profile ci` passes on a clean clone.
