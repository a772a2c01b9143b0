# ---------------------------------------------------------------------------
# config.mk   ORFS design configuration of the sequencer
# ---------------------------------------------------------------------------

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME        = bantam_seq
export DESIGN_NICKNAME    = bantam_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SEQ_FLOW_DIR)/../rtl/bantam_seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/bantam_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this.
export SEQ_SDC_FILE       = $(SEQ_FLOW_DIR)/bantam_seq.sdc

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

# The flow would take the SDC's period in ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 156250
export ABC_AREA               = 1

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# Repair runs at the cold views. At 1.60 V the ss cells are slower at -40 C
# than at 100 C (temperature inversion). The ff views split, with gates
# faster hot and flip-flops faster cold, so seq_flow.py times all four.
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# ---------------------------------------------------------------------------
# Floorplan, placement and repair
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl

export NUM_CORES ?= 2
