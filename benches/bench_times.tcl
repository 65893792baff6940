# ============================================================================
# bench_times.tcl: ngspice time of each bench in a sign-off run
# ============================================================================
# Usage: tclsh benches/bench_times.tcl [build/signoff/holsram16]
#
# Sums the "Total elapsed time" that every ngspice session reports, bench by
# bench. Every session runs on one thread, so this is its CPU time where no
# more runs than cores share the machine, and an upper bound of it where
# more do.

# A run folder with no record (a run that crashed, timed out or never
# started) is listed as missing, and the table is still printed in full;
# the exit status is then 1.

set out [expr {$argc ? [lindex $argv 0] : "build/signoff/holsram16"}]
set folder [file join $out spec]
set status 0
if {![file isdirectory $folder]} {
    puts stderr "bench_times: no run folder $folder"
    set status 1
}

# seconds and sessions of one run folder: ngspice's own total, or else the
# wall time that the logic bench (Icarus) and the flow bench (OpenROAD),
# which run no ngspice, print
proc run_time {run} {
    set seconds 0.0
    set sessions 0
    foreach log [glob -nocomplain -directory $run *.log] {
        set stream [open $log]
        set text [read $stream]
        close $stream
        foreach {match value} [regexp -all -inline {Total elapsed time \(seconds\) = ([0-9.]+)} $text] {
            set seconds [expr {$seconds + $value}]
            incr sessions
        }
    }
    if {$sessions == 0} {
        foreach log [glob -nocomplain -directory $run command.log] {
            set stream [open $log]
            set text [read $stream]
            close $stream
            if {[regexp {wall time ([0-9.]+) s} $text -> value]
                    || [regexp -line {^flow_wall_time_s = ([0-9.]+)$} $text -> value]} {
                set seconds [expr {$seconds + $value}]
                incr sessions
            }
        }
    }
    return [list $seconds $sessions]
}

set total 0.0
puts [format "%-10s %6s %9s %12s  %s" bench runs sessions "run minutes" "runs with no record"]
foreach bench [lsort [glob -nocomplain -type d -directory $folder *]] {
    set runs [lsort [glob -nocomplain -type d -directory $bench *]]
    set seconds 0.0
    set sessions 0
    set missing {}
    foreach run $runs {
        lassign [run_time $run] run_seconds run_sessions
        if {$run_sessions == 0} {
            lappend missing [file tail $run]
            continue
        }
        set seconds [expr {$seconds + $run_seconds}]
        incr sessions $run_sessions
    }
    if {[llength $runs] == 0} {
        lappend missing "(no run)"
    }
    if {[llength $missing]} {
        puts stderr "bench_times: no simulator time in [file tail $bench]: [join $missing {, }]"
        set status 1
    }
    set total [expr {$total + $seconds}]
    puts [format "%-10s %6d %9d %12.1f  %s" [file tail $bench] [llength $runs] $sessions \
        [expr {$seconds / 60.0}] [join $missing {, }]]
}
puts [format "%-10s %6s %9s %12.1f" total "" "" [expr {$total / 60.0}]]
exit $status
