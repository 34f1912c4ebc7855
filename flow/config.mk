export DESIGN_NAME = reimon_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(REIMON_SOURCES)
export SDC_FILE = $(REIMON_ROOT)/logic/reimon_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# The platform appends its do-not-use list to ours, so the list is overridden whole. It leaves
# out sg13g2_lgcp_1, the kit's clock gate, which the RTL instantiates by hand.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.62
export OR_SEED = 20261221

# clock tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(REIMON_ROOT)/flow/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2
export HOLD_SLACK_MARGIN = 0.1

# The flow's own arguments, and no dummy loads. These balance the tree's branches at a cost in
# power, and the skew stayed at 0.2 ns without them.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
    -buf_list {$(CTS_BUF_LIST)} -dont_use_dummy_load

# routing
export MAKE_TRACKS = $(REIMON_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(REIMON_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# no IR drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
