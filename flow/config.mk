# nyaqc_gatectl through OpenROAD-flow-scripts (ORFS, $FLOW_HOME) on ihp-sg13g2. `make flow` runs
#   make -C $FLOW_HOME DESIGN_CONFIG=<abs>/flow/config.mk WORK_HOME=<abs>/build/flow finish drc
# and reads the reports (flow/report.py). Constraints in flow/constraint.sdc.

# This file's folder and the project root, whatever folder ORFS runs in.
NYAQC_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
NYAQC_ROOT := $(patsubst %/,%,$(dir $(NYAQC_FLOW)))

export DESIGN_NAME     = nyaqc_gatectl
export DESIGN_NICKNAME = nyaqc_gatectl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(NYAQC_ROOT)/rtl/nyaqc_gatectl.sv
export SDC_FILE      = $(NYAQC_FLOW)/constraint.sdc

# The slang front end reads the SystemVerilog (enum typedef, int unsigned parameter, functions);
# the default reader refuses packages and may misread interfaces (kit notes).
export SYNTH_HDL_FRONTEND = slang

# Repair at both library corners, not only the typical one: slow (1.08 V, 125 C) for setup,
# fast (1.32 V, -40 C) for hold. The platform defines SLOW_LIB_FILES and FAST_LIB_FILES.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan: ~50 flops. The platform's core margin (17.5 um) holds its power ring.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock trees: the Liberty fanout limit of 8 binds the tree too (signoff help closing).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Metal fill for the DRC deck's density rules: the flow's own fill (flow/fill.json: the
# platform's, with Metal1-5 tiles from 5 x 2 down to 1 x 1 um, 0.42 um apart and from other
# metal, the kit's Mx:filler width and space), then make flow adds the kit's fill script.
# The platform's config.mk sets FILL_CONFIG after this file is read, so make flow passes
# FILL_CONFIG=flow/fill.json on ORFS's command line.
export USE_FILL = 1

# Worst slack of each path group at each corner, after the flow's own final report
# (reports/.../6_corner_slack.rpt, read by flow/report.py).
export POST_FINAL_REPORT_TCL = $(NYAQC_FLOW)/corner_slack.tcl
