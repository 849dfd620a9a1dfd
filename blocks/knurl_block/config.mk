# ORFS design config of the knurl block. `python -m knurl.block` sets every KNURL_* variable
# (paths into the repository and into build/); run through it, not by hand.
ifndef KNURL_BUILD
$(error run the block with `python -m knurl.block`: KNURL_BUILD is not set)
endif

export DESIGN_NAME     = knurl_block
export DESIGN_NICKNAME = knurl_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KNURL_BUILD)/knurl_block.v
export SDC_FILE      = $(KNURL_BLOCK_DIR)/constraint.sdc

# our views: the double-height site, macros, Liberty at both corners, GDS built from the labs
export ADDITIONAL_LEFS      = $(KNURL_LEF)
export ADDITIONAL_TYP_LIBS  = $(KNURL_LIB_TYP)
export ADDITIONAL_SLOW_LIBS = $(KNURL_LIB_SLOW)
export ADDITIONAL_GDS       = $(KNURL_GDS)
# rows of knurl_dh are added on the even CoreSite rows, so VSS / VDD / VSS line up with the kit's
# (declaring our cells on CoreSite instead shorts the rails with no error: ../shared/KIT-NOTES.md)
export ADDITIONAL_SITES     = knurl_dh

# a small block: the kit's PDN ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA  = $(KNURL_DIE_AREA)
export CORE_AREA = $(KNURL_CORE_AREA)
export PLACE_DENSITY = $(KNURL_PLACE_DENSITY)

# kit fill cells only: the kit's decap cells break M1.b in the kit's DRC (fill_fix.tcl then
# removes a one-site fill that would stand alone between our tapless cells)
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# our instances are kept as drawn: no removal, resizing or swapping of a knurl cell
export PRE_FLOORPLAN_TCL = $(KNURL_BLOCK_DIR)/dont_touch.tcl

export OR_SEED = $(KNURL_SEED)
# after the PDN: no cell under a power stripe (the stripe's via stack would short our Metal2
# lines), then tap cells for our tapless cells in the knurl_dh rows
export POST_PDN_TCL = $(KNURL_BLOCK_DIR)/post_pdn.tcl
# tracks at the tech LEF's pitches, which our pins are drawn on
export MAKE_TRACKS = $(KNURL_BLOCK_DIR)/make_tracks.tcl
# after fill: no sg13g2_fill_1 left without a tie-carrying neighbour (pSD.k)
export POST_FILLCELL_TCL = $(KNURL_BLOCK_DIR)/fill_fix.tcl
# global placement on one thread (the router's pin access keeps NUM_CORES)
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(KNURL_BLOCK_DIR)/one_thread.tcl
export PRE_GLOBAL_PLACE_TCL = $(KNURL_BLOCK_DIR)/one_thread.tcl
# a site of padding beside any of our cells with a signal pin on its edge, in every step that
# legalises placement
export PRE_DETAIL_PLACE_TCL = $(KNURL_BLOCK_DIR)/pad_edge_pins.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(KNURL_BLOCK_DIR)/pad_edge_pins.tcl
export PRE_CTS_TCL = $(KNURL_BLOCK_DIR)/pad_edge_pins.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KNURL_BLOCK_DIR)/pad_edge_pins.tcl
