"""The library's views from the reference layouts: LEF (lef.py), Liberty characterised in ngspice
(characterize.py, liberty.py), Verilog, each cell's fingerprint of what its numbers came from and
the sampled re-simulation that checks them. `python -m knurl.views` is `make views` (library.py)."""
