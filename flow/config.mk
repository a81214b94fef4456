# ---------------------------------------------------------------------------
# config.mk : flow configuration of the digitizer logic
# ---------------------------------------------------------------------------
export DESIGN_NAME     = pulse_width
export DESIGN_NICKNAME = pulse_width
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PULSE_WIDTH_REPO)/rtl/pulse_width.sv
export SDC_FILE      = $(PULSE_WIDTH_REPO)/flow/constraint.sdc

# Yosys' SystemVerilog front end, no ABC pass for the flow's first synthesis.
export SYNTH_ARGS = -noabc

# Repair both corners: slow = ss 100 C 1.60 V, fast = ff -40 C 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export DIE_AREA   = 0 0 80 80
export CORE_AREA  = 5 5 75 75
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
