export DESIGN_NAME     = farspan_sequencer
export DESIGN_NICKNAME = farspan_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FARSPAN_ROOT)/rtl/farspan_sequencer.sv
export SDC_FILE      = $(FARSPAN_ROOT)/flow/constraint.sdc

# the stock frontend does not parse a concatenation after return
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
