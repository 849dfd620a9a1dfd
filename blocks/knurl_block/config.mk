# ORFS design config of the knurl block: the stock ihp-sg13g2 platform as a client has it, with
# the library added by a library's usual entries and one tap hook. `python -m knurl.block` sets
# every KNURL_* variable (paths into the repository and into build/); run through it, not by hand.
ifndef KNURL_BUILD
$(error run the block with `python -m knurl.block`: KNURL_BUILD is not set)
endif

export DESIGN_NAME     = knurl_block
export DESIGN_NICKNAME = knurl_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KNURL_BUILD)/knurl_block.v
export SDC_FILE      = $(KNURL_BLOCK_DIR)/constraint.sdc

# the library: the double-height site, macros, Liberty at both corners, GDS built from the labs
export ADDITIONAL_LEFS      = $(KNURL_LEF)
export ADDITIONAL_TYP_LIBS  = $(KNURL_LIB_TYP)
export ADDITIONAL_SLOW_LIBS = $(KNURL_LIB_SLOW)
export ADDITIONAL_GDS       = $(KNURL_GDS)
# rows of knurl_dh are added on the even CoreSite rows, so VSS / VDD / VSS line up with the kit's
# (declaring our cells on CoreSite instead shorts the rails with no error: ../shared/KIT-NOTES.md)
export ADDITIONAL_SITES     = knurl_dh
# our cells are tapless: the platform inserts no taps (the kit's cells carry their own ties)
export TAPCELL_TCL          = $(KNURL_BLOCK_DIR)/tapcell.tcl

# a small block: the kit's PDN ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA  = $(KNURL_DIE_AREA)
export CORE_AREA = $(KNURL_CORE_AREA)
export PLACE_DENSITY = $(KNURL_PLACE_DENSITY)
export OR_SEED = $(KNURL_SEED)

# The test harness, no geometry (blocks/knurl_block/README.md): every hand-instantiated knurl cell
# kept as instantiated, so the block holds the whole library; global placement on one thread
export PRE_FLOORPLAN_TCL = $(KNURL_BLOCK_DIR)/dont_touch.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(KNURL_BLOCK_DIR)/one_thread.tcl
export PRE_GLOBAL_PLACE_TCL = $(KNURL_BLOCK_DIR)/one_thread.tcl
