# ============================================================================
# crossings.tcl: figures of the crossing runs, one line a run
# ============================================================================
# Usage: tclsh benches/crossings.tcl [build/crossings]
#
# Reads every POINT.BENCH.log that `make crossings` left and prints the
# figures that the bench printed and each row's verdict there. A log with no
# figure line is an error, so a run that crashed is never read as clean.

set folder [expr {$argc ? [lindex $argv 0] : "build/crossings"}]
set logs [lsort [glob -nocomplain -directory $folder *.log]]
if {[llength $logs] == 0} {
    puts stderr "crossings: no run logs in $folder"
    exit 1
}

set status 0
foreach log $logs {
    lassign [split [file rootname [file tail $log]] .] point bench
    set stream [open $log]
    set lines [split [read $stream] \n]
    close $stream

    set figures {}
    set rows {}
    foreach line $lines {
        if {[regexp "^$bench \[^:\]*: (.*)$" $line -> values]} {
            # a run that failed prints its error here in place of figures
            if {![regexp {^\w+=} $values]} {
                puts [format "%-14s %-7s ERROR: %s" $point $bench $values]
                set status 1
                continue
            }
            lappend figures $values
        } elseif {[regexp {^row (\S+), ([^:]*): (\S+)} $line -> row verdict value]} {
            lappend rows "$row, $verdict: $value"
        }
    }
    if {[llength $figures] == 0} {
        puts [format "%-14s %-7s ERROR: no figures printed" $point $bench]
        set status 1
        continue
    }
    foreach values $figures {
        puts [format "%-14s %-7s %s" $point $bench $values]
    }
    foreach row [lsort -unique $rows] {
        puts [format "%-14s %-7s   %s" $point $bench $row]
    }
}
exit $status
