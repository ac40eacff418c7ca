# safvane_ctrl on sky130hd, for the stock OpenROAD flow (flow/run.py)

SAFVANE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = safvane_ctrl
export DESIGN_NICKNAME = safvane_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SAFVANE_FLOW)/../rtl/safvane_ctrl.sv
export SDC_FILE = $(SAFVANE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC reads the period in ps, and the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 10000

# At the slow corner the kit's full adders take 0.75 ns a bit and or3/or4 up to 1.1 ns, which left the paths
# from CNT short of the cycle. ABC builds the adders, and stays off the three- and four-high PMOS stacks.
export ADDER_MAP_FILE :=
SLOW_STACKS := $(foreach gate,or3 or3b or4 or4b or4bb nor3 nor3b nor4 nor4b nor4bb, \
                 $(foreach size,1 2 4,sky130_fd_sc_hd__$(gate)_$(size)))
export DONT_USE_CELLS += $(SLOW_STACKS)

# Slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# INJ_EN and PD_EN leave falling-edge flops with 3 ns to spare, and a port buffer after the flop left INJ_EN
# 0.01 ns short at the slow corner. The outputs go straight from their flops, and only the inputs are buffered.
export BUFFER_PORTS_ARGS = -inputs
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Per-corner paths and the constraints in force, after the final extraction
export POST_FINAL_REPORT_TCL = $(SAFVANE_FLOW)/corner_reports.tcl

export NUM_CORES = 2
export EQUIVALENCE_CHECK = 0
