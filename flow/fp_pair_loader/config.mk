export DESIGN_NAME = fp_pair_loader
export DESIGN_NICKNAME = fp_pair_loader
export PLATFORM = ihp-sg13g2

loader_flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(abspath $(loader_flow_dir)/../../rtl/fp_loader.sv) \
                     $(abspath $(loader_flow_dir)/../../rtl/fp_pair_loader.sv)
export SDC_FILE = $(loader_flow_dir)/constraint.sdc

# SDC_FILE is gone from the environment by the CTS step, so the repair after it reads this name
export LOADER_SDC = $(loader_flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(loader_flow_dir)/post_cts.tcl

# Floorplan
# The core is 100 um square, far more than the logic needs, because the platform's power ring
# does not fit round a smaller one.
export DIE_AREA = 0 0 135 135
export CORE_AREA = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty allows a fanout of 8, which the leaf clusters must respect.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow places fill after detailed routing, so the decap cells, which carry Metal1 across the
# row, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
