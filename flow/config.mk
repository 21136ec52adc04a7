# ---------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow set-up of the wake sequencer
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME     = ib_seq
export DESIGN_NICKNAME = ib_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = rtl/ib_seq.sv
export SDC_FILE      = flow/ib_seq.sdc

# Paths count from the project root, where every stage of the flow runs.
export WORK_HOME = build/flow
export NUM_CORES = 2

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

ifeq ($(PDK_ROOT),)
  $(error config.mk: PDK_ROOT is not set)
endif

# The kit's Liberty is a later revision than the platform's copy.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# The stock flow repairs a single corner unless both are named.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA  = 0 0 145 145
export CORE_AREA = 20 20 125 125

export MAKE_TRACKS = flow/make_tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Route and fill
# ---------------------------------------------------------------------------

export FASTROUTE_TCL = flow/fastroute.tcl
export OR_SEED       = 1

# Decap cells break rule M1.b of the kit's deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
