# mahtix_ctrl on asap7
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM = asap7
export DESIGN_NAME = mahtix_ctrl
export DESIGN_NICKNAME = mahtix_ctrl
export VERILOG_FILES = $(FLOW_DIR)/../rtl/mahtix_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
# Synthesis maps at the slow corner, and repair and timing see both the slow and the fast one.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Repair margins, in ps
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 10

# Repair effort
# Setup repair works on the worst 5 % of the failing endpoints and skips the last-gasp sizing pass.
# Both act only on endpoints short of the setup margin, and this block has none at any repair stage.
# A design far from closure otherwise spends minutes of repair at every stage on paths it cannot fix.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1
