# ---------------------------------------------------------------------------
# config.mk    Stock-flow settings for the self-test sequencer
# ---------------------------------------------------------------------------
# Read by the flow's Makefile as DESIGN_CONFIG; paths count from this file.

SEQFLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQFLOW_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = selftest_seq
export DESIGN_NICKNAME = selftest_seq
export PLATFORM        = sky130hd

# design
export VERILOG_FILES      = $(abspath $(SEQFLOW_DIR)/../rtl/selftest_seq.sv)
export SDC_FILE           = $(SEQFLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC reads ps; the SDC's period is in ns
export ABC_CLOCK_PERIOD_IN_PS = 250000

# repair at both corners of the sign-off
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQFLOW_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQFLOW_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# small die
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
