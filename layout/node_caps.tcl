# ============================================================================
# node_caps.tcl: node capacitance of each net of an extracted netlist
# ============================================================================
# Usage: tclsh layout/node_caps.tcl NETLIST [NET ...]
# NETLIST is a capacitance-only extraction (Cname a b value, one a line,
# as the sign-off's extraction writes build/signoff/NAME/netlists/). A
# net's node capacitance is the sum of every capacitor on it, as if every
# other net were at ground; the part to VDD and VSS is printed beside it.
# Without NET arguments every net is printed, largest first. Values in fF.

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh layout/node_caps.tcl NETLIST \[NET ...\]"
    exit 2
}
set file [open [lindex $argv 0]]
set total [dict create]
set rails [dict create]
while {[gets $file line] >= 0} {
    if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
    if {![string is double -strict $value]} continue
    set femto [expr {$value * 1e15}]
    foreach {net other} [list $a $b $b $a] {
        if {![dict exists $total $net]} {dict set total $net 0.0}
        dict set total $net [expr {[dict get $total $net] + $femto}]
        if {$other in {VDD VSS}} {
            if {![dict exists $rails $net]} {dict set rails $net 0.0}
            dict set rails $net [expr {[dict get $rails $net] + $femto}]
        }
    }
}
close $file

set nets [lrange $argv 1 end]
if {[llength $nets] == 0} {
    set nets [lsort -real -decreasing -index 1 [lmap {n v} $total {list $n $v}]]
    set nets [lmap pair $nets {lindex $pair 0}]
}
puts [format "%-24s %9s %9s" net total_fF to_rails_fF]
set missing 0
foreach net $nets {
    if {![dict exists $total $net]} {
        puts stderr "error: no capacitor on net $net"
        set missing 1
        continue
    }
    set rail [expr {[dict exists $rails $net] ? [dict get $rails $net] : 0.0}]
    puts [format "%-24s %9.3f %9.3f" $net [dict get $total $net] $rail]
}
exit $missing
