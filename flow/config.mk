# ==============================================================================
#  config.mk    OpenROAD flow settings of the controller
# ==============================================================================

export DESIGN_NAME     = posta_ctrl
export DESIGN_NICKNAME = posta_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(POSTA_ROOT)/rtl/posta_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(POSTA_ROOT)/flow/posta_ctrl.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The stock flow repairs one corner unless it is given both. The slow view
# at -40 C and 1.60 V is the slowest of the kit, the fast one at -40 C and
# 1.95 V the fastest, which cover 0 C to 70 C and 1.62 V to 1.98 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# The channel benches simulate every transistor of this block, so the netlist
# is kept small. A 20 kHz clock needs no port buffers, no strong clock tree
# and no dummy loads for skew balancing.
export ABC_AREA          = 1
export DONT_BUFFER_PORTS = 1
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                           -root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list sky130_fd_sc_hd__clkbuf_2
