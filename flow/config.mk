flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project := $(abspath $(flow_dir)/..)
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ebeseg_ctrl
export DESIGN_NICKNAME = ebeseg_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(project)/rtl/ebeseg_ctrl.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
# The kit's full and half adder cells take 0.7 to 0.8 ns per carry at the slow corner,
# so the adder map is dropped and ABC builds the sums from gates.
export ADDER_MAP_FILE :=
# ABC takes its target in ps, while the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 6250

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# The port delays are re-read once the tree exists, and SDC_FILE is unset by then,
# so the repair after the tree runs in the hook with the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export EBESEG_SDC := $(SDC_FILE)
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
