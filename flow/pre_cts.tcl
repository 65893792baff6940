# ============================================================================
# pre_cts.tcl: tie padding and the kept flip-flops released for the tree
# ============================================================================
# PRE_CTS_TCL of the flow; post_cts.tcl keeps the flip-flops again.

source $::env(HOLSRAM16_FLOW)/tie_padding.tcl
set ::holsram16_keep 0
source $::env(HOLSRAM16_FLOW)/dont_touch.tcl
