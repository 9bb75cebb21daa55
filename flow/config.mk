# Nagsteer sequencer flow configuration
export DESIGN_NAME = nagsteer_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(NAGSTEER_ROOT)/rtl/nagsteer_seq.sv
export SDC_FILE = $(NAGSTEER_ROOT)/flow/nagsteer_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Repair at both corners of the macro's range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Make the core 40 um square, the smallest that catches a met4 and a met5 strap of the stock grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

export OR_SEED = 1

# Build a tree on the gated walk clock only. CLK keeps running in power-down, so every buffer
# on it would be clocked there. It drives the four synchroniser flops and the clock gate alone.
export CTS_ARGS = -clk_nets walk_clock -sink_clustering_enable
