# Work in progress, not yet a lab

`06-cuccaro-slice/` (MAJ, UMA, do-undo slice) and its test are parked here, outside `labs/`, so
`knurl` and the views do not pick them up yet. UMA scores full marks; MAJ and the slice pass DRC,
LVS, PINS and ABUT but lose SIM: a majority output needs a pass gate controlled by a moving data
line, which strands 0.15-0.19 V of charge when it turns off on the return, and the rest check
(outputs within 50 mV of mid while only the commands are up) fails. The check is not widened; the
way forward is a multi-phase drive. Returning the lab also needs `make views` (its Liberty) and
`python -m knurl.area`. See issue 3.

`test_block.py` (issue 7, the routed block) is parked here too: the flow and its sign-off live in
`blocks/` and `knurl/block.py` (`python -m knurl.block`), and a full run on this machine reached
flow, DRC, LVS, rail parity and STA at typ and slow all passing, but the CI profile was still being
tuned when this landing was cut and was not run green in it. Move it back to `tests/` once
`python -m knurl.block --profile ci` passes on a clean clone.
