# TAPCELL_TCL, the one hook a tapless library needs: the platform's own tap step (its
# tapcell.tcl is `cut_rows`; the kit's cells carry their own ties, so it inserts none), then
# our tap cells in the knurl_dh rows (taps.tcl; docs/frame.md, tap policy).
cut_rows
source $::env(KNURL_BLOCK_DIR)/taps.tcl
