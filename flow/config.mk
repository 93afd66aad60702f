# jts_fdc through the kit's stock OpenROAD-flow-scripts flow (platform sky130hd, cells
# sky130_fd_sc_hd). flow/run.sh calls the flow with DESIGN_CONFIG pointing here and its work
# folders under build/flow/; the RTL is read from rtl/ as it stands at run time.

JTS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = jts_fdc
export PLATFORM    = sky130hd

# SystemVerilog through Yosys's built-in slang front end; the LUT is `include'd from rtl/.
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(JTS_ROOT)/rtl/jts_fdc.sv
export VERILOG_INCLUDE_DIRS = $(JTS_ROOT)/rtl
export SDC_FILE             = $(JTS_ROOT)/flow/jts_fdc.sdc
# The flow unsets SDC_FILE before clock tree synthesis; flow/post_cts.tcl reads this name.
export JTS_SDC              = $(JTS_ROOT)/flow/jts_fdc.sdc

# Two corners, repaired together: the slow and fast Liberty that signoff's sky130hd corners use
# (ss 100 C 1.60 V, ff -40 C 1.95 V), which bracket the macro's 0-70 C and 1.6-2.0 V. Synthesis
# maps with the platform's typical Liberty (LIB_FILES).
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold with a margin over the sign-off's zero, so that the routed design's extraction
# (against the placement's estimate) keeps every hold check positive.
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the built tree's mean arrival: the flow's own repair after the tree is
# skipped, and flow/post_cts.tcl reads the SDC again with the tree built, then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JTS_ROOT)/flow/post_cts.tcl

# Floorplan: a small square core (the architecture, section Budgets: the converter within
# 12,000 um2 of cells).
export CORE_UTILIZATION = 65
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75

# The prescaler's tap mux (clk_p = clk_taps[trim_p_q]) becomes one sky130_fd_sc_hd__mux4_2 right
# after the RTL is read (flow/synth_clkmux.tcl, flow/clkmux_map.v): ABC maps it into general gates
# otherwise (doc/notes); flow/jts_fdc.sdc stops on any other driver of clk_p.
export SYNTH_CANONICALIZE_TCL = $(JTS_ROOT)/flow/synth_clkmux.tcl

# Clock tree: clock periods of 333 ns and longer need no clkbuf_16 roots nor dummy loads to
# balance skew (the flow's own choice: clkbuf_16 everywhere, 31 dummy loads, 1,350 um2).
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUF_LIST)} -dont_use_dummy_load

export NUM_CORES = 2
