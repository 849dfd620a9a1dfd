"""The adiabatic energy lab: the bench that drives a cell's lines with a chosen shape and measures
the energy per cycle (bench.py), the probe de-embedding (deembed.py), the rails' noise beside a kit
cell (supply_noise.py), the drive shapes side by side (drives.py) and `knurl energy` (command.py)."""
