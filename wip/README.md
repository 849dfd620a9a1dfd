# Work in progress, not yet a lab

`06-cuccaro-slice/` (MAJ, UMA, do-undo slice) and its test are parked here, outside `labs/`, so
`knurl` and the views do not pick them up yet. UMA scores full marks; MAJ and the slice pass DRC,
LVS, PINS and ABUT but lose SIM: a majority output needs a pass gate controlled by a moving data
line, which strands 0.15-0.19 V of charge when it turns off on the return, and the rest check
(outputs within 50 mV of mid while only the commands are up) fails. The check is not widened; the
way forward is a multi-phase drive. Returning the lab also needs `make views` (its Liberty) and
`python -m knurl.area`. See issue 3.
