"""The library in the stock ihp-sg13g2 flow: the routed block through OpenROAD-flow-scripts and its
sign-off (kit DRC and LVS, OpenSTA, rail parity; `python -m knurl.block`, flow.py, railparity.py), and
the platform's own PDN and tracks against every cell (stock.py: PDN landings, stripes, pin access)."""
