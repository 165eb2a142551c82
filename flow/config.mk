# trim_sar through the stock sky130hd flow
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(ROOT)/flow/constraint.sdc

# abc takes picoseconds, and the flow would hand it the SDC's 1000 ns as 1000 ps
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# corners
# The macro's own slow and fast corners are ss at 1.62 V, -40 C and ff at 1.98 V, 125 C.
# These are the nearest views, and in this kit cold is the slower side.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib
# The flow times both corners in one session, which can read a few tens of ps away from
# the bench's one-corner STA, so hold is repaired to 0.1 ns.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60

# hooks
# scripts/flow.sh writes both files into the run folder. Port budgets follow the built
# tree, so the timing repair of the CTS step waits for the SDC to be read again after it.
# conb_1 beside some cells breaks npc.2, so it gets a site of room each side at every
# legalisation.
export SKIP_CTS_REPAIR_TIMING = 1
export TRIM_SDC_FILE = $(SDC_FILE)
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl
export PRE_DETAIL_PLACE_TCL = $(WORK_HOME)/padding.tcl
export PRE_CTS_TCL = $(WORK_HOME)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WORK_HOME)/padding.tcl
