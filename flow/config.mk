NARZCD_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
NARZCD_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = narzcd_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(NARZCD_FLOW)/../logic/narzcd_ctrl.sv
export SDC_FILE = $(NARZCD_FLOW)/constraint.sdc
# the flow unsets SDC_FILE after synthesis; the hook after the clock tree reads this one
export NARZCD_SDC = $(SDC_FILE)
# the SDC's period, in the unit that synthesis expects
export ABC_CLOCK_PERIOD_IN_PS = 10000

# repair and timing at the customary sign-off corners: slow is ss at 100 C and 1.60 V, fast is ff at -40 C and 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(NARZCD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(NARZCD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# idle power at the typical corner, read by flow/narzcd.tcl
export NARZCD_TT_LIB = $(NARZCD_LIBS)/sky130_fd_sc_hd__tt_025C_1v80.lib
# hold repaired to 0.1 ns beyond the SDC's, so that the routed wires keep it positive
export HOLD_SLACK_MARGIN = 0.1

# about 60 cells: a small core, loosely placed
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# the timing repair after the clock tree runs in the hook, once port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NARZCD_FLOW)/narzcd.tcl

export OR_SEED = 1
export NUM_CORES ?= 2

# the routed design's slack at slow and fast, and its idle power at tt (flow/run.sh, after the flow)
.PHONY: narzcd-report
narzcd-report:
	$(OPENROAD_CMD) -no_splash $(NARZCD_FLOW)/narzcd.tcl
