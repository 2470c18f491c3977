export DESIGN_NAME     = capo_null_cal
export DESIGN_NICKNAME = capo_null_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/capo_null_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners, each with the kit's own liberty
# ss at -40 C is slower than ss at 100 C in this kit
KIT_LIB_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.2

# CLK keeps running while the channel sleeps, so the ungated part of the tree
# toggles in power-down. With the default tree of clkbuf_16 and latency-balancing
# delay buffers, signoff sim of the powerdown bench read 6.6 uA at ff_hot
# (0.85 uA with this one), so the tree is built of clkbuf_2 without balancing
# and hold repair covers the skew. Dummy loads are left out as well, because
# the one that CTS hung on the ungated tree (a bufinv_8) drew 0.36 uA of the
# logic's 0.98 uA in sleep (tt corner at 110 C, the gate netlist alone).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list sky130_fd_sc_hd__clkbuf_2 -no_insertion_delay \
                  -dont_use_dummy_load

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.6

# hooks
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/write_cell_netlist.tcl
