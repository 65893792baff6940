# ============================================================================
# snm_bench.tcl: hold and read SNM of holsram16_half, both methods
# ============================================================================
# Run from the project root by signoff, once per corner, temperature and
# mismatch sample. Figures go to stdout, everything else to stderr.

source [file join [file dirname [info script]] .. tcl snm.tcl]

proc fail {message} {
    puts stderr "snm_bench: error: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set vdd $::env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is '$vdd', not a supply voltage"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $::env($name)]} {
        fail "$name names $::env($name), which cannot be read"
    }
}
set folder [file normalize $::env(SIGNOFF_DIR)]
set includes [list [file normalize $::env(SIGNOFF_HEADER)] [file normalize $::env(SIGNOFF_NETLIST)]]

# ----------------------------------------------------------------------------
# Simulation and extraction
# ----------------------------------------------------------------------------

# The bitlines are held at vdd by ideal sources through the cell's own access
# devices, not through the precharge block, so the read SNM leaves out the
# precharge devices' drop (a few millivolts at the read current).
if {[catch {
    snm::simulate $folder $includes {holsram16_half holsram16_half} $vdd
    set figures [snm::measure $folder $vdd]
} message]} {
    fail $message
}

# A refused sweep prints no sweep figure and no gap, so those rows fail as
# unmeasured while the butterfly figures still stand.
set refused 0
foreach mode {read hold} {
    puts [format "${mode}_snm_mv = %.2f" [expr {1000 * [dict get $figures $mode]}]]
    if {[dict exists $figures ${mode}_sweep_error]} {
        puts stderr "snm_bench: $mode sweep refused: [dict get $figures ${mode}_sweep_error]"
        set refused 1
        continue
    }
    puts [format "${mode}_snm_sweep_mv = %.2f" [expr {1000 * [dict get $figures ${mode}_sweep]}]]
    puts stderr [format "snm_bench: $mode lobes (mV) %.1f / %.1f, sweep %.1f / %.1f" \
        {*}[lmap key [list ${mode}_q1 ${mode}_q0 ${mode}_sweep_q1 ${mode}_sweep_q0] {
            expr {1000 * [dict get $figures $key]}
        }]]
}
if {!$refused} {
    set gaps [lmap mode {read hold} {
        expr {abs([dict get $figures $mode] - [dict get $figures ${mode}_sweep])}
    }]
    puts [format "method_gap_mv = %.2f" [expr {1000 * max([lindex $gaps 0], [lindex $gaps 1])}]]
}
