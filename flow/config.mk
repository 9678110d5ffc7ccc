here := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = flutail_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(here)/../rtl/flutail_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/flutail_ctrl.sdc

# both corners are repaired, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# the cells of the transistor netlist (scripts/synth.tcl); the flow still
# places its own fill and antenna diodes
export DONT_USE_CELLS = sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_sdf* \
    sg13g2_dfrbp_2 sg13g2_dfrbpq_2 sg13g2_dl* sg13g2_ebufn_* sg13g2_einvn_* \
    sg13g2_*_8 sg13g2_*_16

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(here)/make_tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# the library's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the flow fills after detailed routing, where decap cells break the rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
