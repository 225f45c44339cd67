export DESIGN_NAME     = lpf_ctrl
export DESIGN_NICKNAME = lpf_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LPF_ROOT)/rtl/lpf_ctrl.sv
export SDC_FILE           = $(LPF_ROOT)/flow/lpf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only its one corner unless both are listed.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The stock grid's TopMetal1 straps need a core over 54 um wide, so the cells sit in a core far larger
# than they need.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.60

# ROUTING
# The platform's own tracks miss the cells' grid, so they are laid on the cell pitches instead.
export MAKE_TRACKS   = $(LPF_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LPF_ROOT)/flow/fastroute.tcl

# FILL
# The stock flow places fillers after detailed routing, where decap cells are a known DRC trap on this
# kit, so only the plain fillers are listed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
