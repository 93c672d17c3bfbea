# config.mk  OpenROAD flow settings of the sequencer, asap7
# ==============================================================================
export PROJECT_FLOW          := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM               = asap7
export DESIGN_NAME            = dll_ctrl
export DESIGN_NICKNAME        = dll_ctrl
export VERILOG_FILES          = $(PROJECT_FLOW)/../rtl/dll_ctrl.sv
export SDC_FILE               = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# ---- corners ----
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)

# ---- floorplan ----
export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.60

# ---- clock tree ----
# The clock nets are named, because ref_lost also reaches the sequence reset through the gate
# of hold_n: traced as a clock, that reset got its own tree and 34 delay buffers (1.4 ns) to
# balance it against the counter's.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -clk_nets {clk ref_lost}

# ---- timing repair ----
# The stock repair after the clock tree is skipped, and post_cts.tcl repairs once the
# constraints are read again with the built tree. SDC_FILE is unset by then, so the path is
# passed as DLL_CTRL_SDC. Hold is repaired 20 ps (liberty units) past zero, because the repair
# sees placement and global-route parasitics and the routed ones move hold by a few ps.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_FLOW)/post_cts.tcl
export DLL_CTRL_SDC           = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 20

# ---- reports ----
export POST_FINAL_REPORT_TCL  = $(PROJECT_FLOW)/corner_report.tcl
