# ============================================================================
# post_cts.tcl: timing repair on the built clock tree
# ============================================================================
# POST_CTS_TCL of the flow, which runs with SKIP_CTS_REPAIR_TIMING = 1. The
# SDC is read again with the tree marked built, so that its clocks are
# propagated before setup and hold are repaired.

source $::env(HOLSRAM16_FLOW)/clock_unbuffer.tcl
set ::holsram16_keep 1
source $::env(HOLSRAM16_FLOW)/dont_touch.tcl
set ::clock_tree_built 1
source $::env(HOLSRAM16_SDC)
estimate_parasitics -placement
# Hold buffers on every input would outnumber the default cap of 20 % of
# the instances.
repair_timing_helper -max_buffer_percent 100
source $::env(HOLSRAM16_FLOW)/tie_padding.tcl
detailed_placement
check_placement -verbose
