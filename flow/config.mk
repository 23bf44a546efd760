FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = chrono_logic
export DESIGN_NICKNAME = chrono_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,clock_gate.sv stop_sync.sv lfsr9.sv frame_shift.sv chrono_logic.sv)
export SDC_FILE = $(FLOW_DIR)/chrono_logic.sdc

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang

# With several clocks the flow leaves clock_period.txt empty and ABC maps
# with no delay target, so it is given the ring period here.
export ABC_CLOCK_PERIOD_IN_PS = 2300

# ABC maps against the slow library, where the period binds. The platform
# sets LIB_FILES to the typical library after this file is read.
override export LIB_FILES = $(SLOW_LIB_FILES)

# There are no adders, and the half adders that extract_fa found in the LFSR
# taps and the compare were the slowest cells of the critical path.
export ADDER_MAP_FILE :=

# The set flop takes 1.45 ns from clock to output at slow (a reset flop 0.93),
# and the flops with set and reset came with an inverted clock, so the seed
# bit is mapped as a reset flop between inverters. OR4 and NOR4, with four
# PMOS in series, took up to 1.5 ns at slow and the resizer cannot split them.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbb* \
    sky130_fd_sc_hd__or4* sky130_fd_sc_hd__nor4*

# Timing repair may resize and swap cells but not add buffers. A rebuffer it
# put on an LFSR bit toggled with the counter and drew about 3 uA at tt,
# while the slow library's setup slack was the same without it.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.75

# A port buffer on STOP would delay it to S0 and S4 and move their apertures,
# and the stock buffer for ports is a delay cell.
export DONT_BUFFER_PORTS = 1

# CLOCKS
export PRE_CTS_TCL = $(FLOW_DIR)/no_tree.tcl
