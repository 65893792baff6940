# ============================================================================
# dont_touch.tcl: the address and act_rise flip-flops kept as placed
# ============================================================================
# PRE_FLOORPLAN_TCL of the flow. act_rise starts the core's dummy decode
# path and must stay the same cell as the address flip-flops. The
# resizer would size the one on act, which carries the XOR, and so could
# make ACT lead the address; none of the five may be resized or removed.
# The clock tree step must rewire their clock pins, so pre_cts.tcl clears
# the mark (::holsram16_keep 0) and post_cts.tcl sets it again before the
# timing repair.

if {![info exists ::holsram16_keep]} {
    set ::holsram16_keep 1
}
set block [ord::get_db_block]
set kept 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "sky130_fd_sc_hd__dfrtp_1"} {
        continue
    }
    set net [[$inst findITerm Q] getNet]
    if {$net eq "NULL" || $net eq ""} {
        continue
    }
    if {[regexp {^(a_q\[\d\]|act_p)$} [$net getName]]} {
        $inst setDoNotTouch $::holsram16_keep
        incr kept
    }
}
if {$kept != 5} {
    error "dont_touch: found $kept of the five flip-flops on a_q and act_p"
}
puts "dont_touch: $kept flip-flops on a_q and act_p, dont_touch $::holsram16_keep"
