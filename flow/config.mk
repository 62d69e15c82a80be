export DESIGN_NAME = inuslope_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/inuslope_ctrl.sv
export SDC_FILE = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# keep the phase register as written, so registers keep their names
export SYNTH_ARGS = -nofsm
export ABC_CLOCK_PERIOD_IN_PS = 10000

export WORK_HOME = build/flow

# sign-off corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# die and placement
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

# timing repair
# the reset synchroniser's removal check on the count flops is the closest path at the fast
# corner. A 0.2 ns target lifts it from 0.11 to 0.24 ns.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after the tree happens in POST_CTS_TCL, after the SDC is read again
# with the built tree, because the port budgets count from the mean clock
# arrival. SDC_FILE is gone by then, so the path travels under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl
export INUSLOPE_SDC = $(SDC_FILE)

NPROC := $(shell nproc)
export NUM_CORES := $(shell echo $$(( $(NPROC) < 4 ? $(NPROC) : 4 )))
