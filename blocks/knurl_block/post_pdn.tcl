# After the kit's PDN: keep cells out from under the stripes, then insert our tap cells.
source $::env(KNURL_BLOCK_DIR)/pdn_keepout.tcl
source $::env(KNURL_BLOCK_DIR)/taps.tcl
