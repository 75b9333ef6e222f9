# ------------------------------------------------------------------------------
# config.mk    Stock flow settings of the vernier logic
# ------------------------------------------------------------------------------
# flow.sh passes LOGIC_DIR and LOGIC_SOURCES, the sources of logic/Makefile.

FLOW_INPUTS := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ==============================================================================
# Design
# ==============================================================================
export DESIGN_NAME        = vernier_logic
export DESIGN_NICKNAME    = vernier_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(addprefix $(LOGIC_DIR)/,$(LOGIC_SOURCES))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_INPUTS)/constraint.sdc
export VERNIER_SDC        = $(FLOW_INPUTS)/constraint.sdc

# ==============================================================================
# Corners
# ==============================================================================
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ==============================================================================
# Floorplan and placement
# ==============================================================================
# Coupling to neighbouring wires dominates the routed delays, so the cells are
# spread out. A denser layout lost up to 0.3 ns of slack at the slow corner.
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.50
export MAKE_TRACKS        = $(FLOW_INPUTS)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_INPUTS)/fastroute.tcl

# ==============================================================================
# Clock tree and repair
# ==============================================================================
# Liberty allows a fanout of 8, on clock nets too. Without buffers on the
# branches, the root drove 32 leaf buffers, so the distance is short enough to
# give every branch its own.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 40
export CTS_BUF_DISTANCE     = 70
export CTS_BUF_LIST         = sg13g2_buf_8

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_INPUTS)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.02
export TNS_END_PERCENT        = 100

# ==============================================================================
# Finish
# ==============================================================================
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
