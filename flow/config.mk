export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LUZSUM_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(LUZSUM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# ss_n40C_1v60 is the kit's nearest slow view on the slow side of ss_cold (1.62 V, -20 C),
# and ff_n40C_1v95 its fastest view, which binds hold.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# CELLS
# The kit's one falling-edge flip-flop with a reset, dfrtn_1, takes 1.0 ns from clock to
# output and 0.46 ns of setup at the slow corner. Synthesis maps the SAR register to
# rising-edge flip-flops behind an inverter of their own instead, which take about
# 0.1 ns less of each, and the low half needs both.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfrtn_1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Pins on met3 closer than this to the edge stripe of met4 broke the met3 spacing rule.
export CORE_MARGIN = 4

# REPAIR
# The repair after the tree moves to post_cts.tcl, which sources the SDC again with
# clock_tree_built set, so it repairs against the constraints that report.tcl times.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LUZSUM_ROOT)/flow/post_cts.tcl
export LUZSUM_SDC = $(LUZSUM_ROOT)/flow/constraint.sdc
