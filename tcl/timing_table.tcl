# ============================================================================
# timing_table.tcl: rows of the macro model's timing table
# ============================================================================

package require Tcl 8.6
package provide timing_table 1.0

namespace eval timing_table {
    variable processes {tt ss ff sf fs}
    variable fields {clk_wl_ns wl_sae_ns sae_dout_ns high_min_ns low_min_ns
        setup_ns hold_ns}
}

# ----------------------------------------------------------------------------
# Figures printed by a run
# ----------------------------------------------------------------------------

# The last value printed as "name = number" for each name; an absent or
# non-numeric one is an error.
proc timing_table::figures {text names what} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$what printed no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what printed $name = $value, not a number"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# One line of the table: process, supply, temperature and the seven times.
proc timing_table::line {process vdd temp figures} {
    variable fields
    set values [lmap name $fields {format %.4f [dict get $figures $name]}]
    return [format "%-8s %5.2f %7.1f  %s" $process $vdd $temp [join $values "  "]]
}

# Rows of a table file as a list of {process vdd temp figures}. Comment
# lines start with '#'; every other line holds 10 fields.
proc timing_table::read {path} {
    variable processes
    variable fields
    if {![file isfile $path]} {
        error "timing_table: $path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 10} {
            error "timing_table: $path line $number: [llength $words] fields, 10 needed"
        }
        set process [lindex $words 0]
        if {$process ni $processes} {
            error "timing_table: $path line $number: unknown process '$process'"
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "timing_table: $path line $number: '$word' is not a number"
            }
        }
        set figures [dict create]
        foreach name $fields value [lrange $words 3 end] {
            # every time but setup and hold is a delay or a phase
            if {$name ni {setup_ns hold_ns} && $value <= 0} {
                error "timing_table: $path line $number: $name = $value is not positive"
            }
            dict set figures $name [expr {double($value)}]
        }
        lappend rows [list $process [expr {double([lindex $words 1])}] \
            [expr {double([lindex $words 2])}] $figures]
    }
    if {[llength $rows] == 0} {
        error "timing_table: $path holds no row"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

# A figure at (vdd, temp), bilinear within the smallest grid cell of the
# process's rows that holds the point. The rows must form a full grid, and
# a point outside it is an error.
proc timing_table::at {rows process vdd temp name} {
    set supplies {}
    set temperatures {}
    set values [dict create]
    foreach row $rows {
        lassign $row row_process row_vdd row_temp figures
        if {$row_process ne $process} {
            continue
        }
        if {[dict exists $values $row_vdd,$row_temp]} {
            error "timing_table: process $process has two rows at $row_vdd V, $row_temp C"
        }
        dict set values $row_vdd,$row_temp [dict get $figures $name]
        lappend supplies $row_vdd
        lappend temperatures $row_temp
    }
    set supplies [lsort -real -unique $supplies]
    set temperatures [lsort -real -unique $temperatures]
    if {[llength $supplies] < 2 || [llength $temperatures] < 2} {
        error "timing_table: process $process needs two supplies and two temperatures"
    }
    foreach supply $supplies {
        foreach temperature $temperatures {
            if {![dict exists $values $supply,$temperature]} {
                error "timing_table: process $process has no row at $supply V, $temperature C"
            }
        }
    }
    lassign [bracket $supplies $vdd "supply"] v0 v1
    lassign [bracket $temperatures $temp "temperature"] t0 t1
    set u [expr {($vdd - $v0) / ($v1 - $v0)}]
    set w [expr {($temp - $t0) / ($t1 - $t0)}]
    return [expr {(1 - $u) * (1 - $w) * [dict get $values $v0,$t0]
        + (1 - $u) * $w * [dict get $values $v0,$t1]
        + $u * (1 - $w) * [dict get $values $v1,$t0]
        + $u * $w * [dict get $values $v1,$t1]}]
}

# The two neighbouring grid lines around a value.
proc timing_table::bracket {lines value what} {
    if {$value < [lindex $lines 0] || $value > [lindex $lines end]} {
        error "timing_table: $what $value is outside the grid [lindex $lines 0] to [lindex $lines end]"
    }
    for {set index 0} {$index < [llength $lines] - 2} {incr index} {
        if {$value <= [lindex $lines $index+1]} {
            break
        }
    }
    return [lrange $lines $index $index+1]
}
