# ============================================================================
# config.mk  ORFS design configuration of the trim search logic
# ============================================================================

REGATA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
REGATA_ROOT := $(abspath $(REGATA_FLOW)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = regata_cal
export DESIGN_NICKNAME    = regata_cal
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(REGATA_ROOT)/rtl/regata_cal_pkg.sv $(REGATA_ROOT)/rtl/regata_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(REGATA_FLOW)/constraint.sdc

# A 1 MHz clock needs no fast adders. Area mapping is used, and any operation
# argument drops ORFS's default Kogge-Stone adder map, which cost about 1,500
# cells here. -nofsm also keeps the registers as the RTL writes them.
export ABC_AREA              = 1
export SYNTH_OPERATIONS_ARGS = -nofsm

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The flow repairs both corners, not only the typical one.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(REGATA_FLOW)/tracks.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Free sites beside each cell leave Metal2 room for pin access, which cuts
# the CPU time of detailed routing by more than a third.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 3
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 3

# ----------------------------------------------------------------------------
# Clock tree and routing
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export FASTROUTE_TCL      = $(REGATA_FLOW)/fastroute.tcl
