export PLATFORM = asap7
export DESIGN_NAME = qc_logic

export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesis maps on the slow library, repair covers both ends
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# 30 % and 0.45 instead of 40 % and 0.60: 0 violations after four passes instead of six,
# detailed routing 11.6 to 13.9 instead of 15.0 cpu minutes
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# a site of padding each side and signals on M2 to M5 shorten pin access and detailed routing
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAX_ROUTING_LAYER = M5

# no metrics reports between stages: the stages other than routing 3.4 to 4.0 instead of 4.4 cpu minutes
export SKIP_REPORT_METRICS = 1
