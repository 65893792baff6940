# ============================================================================
# test_timing_table.tcl: cases of the model bench's table procedures
# ============================================================================
# Run from the project root. Prints PASS or FAIL per case and exits 0.

source [file join [file dirname [info script]] .. tcl timing_table.tcl]

set cases [file join [file dirname [info script]] cases]

proc report {name body} {
    if {[catch {uplevel 1 $body} message]} {
        puts "FAIL $name: $message"
    } else {
        puts "PASS $name"
    }
}

proc near {what value expected {tolerance 1e-9}} {
    if {abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected"
    }
}

proc refuses {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "accepted, returning $message"
    }
    if {![string match -nocase $pattern $message]} {
        error "refused for another reason: $message"
    }
}

set known [timing_table::read [file join $cases timing_known.tab]]

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

report table_grid_corners {
    near "1.62 V, -40 C" [timing_table::at $known ss 1.62 -40 clk_wl_ns] 1.0
    near "1.62 V, 125 C" [timing_table::at $known ss 1.62 125 clk_wl_ns] 2.0
    near "1.98 V, -40 C" [timing_table::at $known ss 1.98 -40 clk_wl_ns] 3.0
    near "1.98 V, 125 C" [timing_table::at $known ss 1.98 125 clk_wl_ns] 5.0
}

report table_bilinear_centre {
    near "centre" [timing_table::at $known ss 1.80 42.5 clk_wl_ns] 2.75
}

report table_edges {
    near "1.80 V, -40 C" [timing_table::at $known ss 1.80 -40 clk_wl_ns] 2.0
    near "1.62 V, 42.5 C" [timing_table::at $known ss 1.62 42.5 clk_wl_ns] 1.5
}

report table_negative_hold {
    near "hold" [timing_table::at $known ss 1.98 125 hold_ns] -0.05
}

report table_rows_in_either_order {
    near "reversed" [timing_table::at [lreverse $known] ss 1.80 42.5 clk_wl_ns] 2.75
}

report table_other_process_apart {
    refuses {timing_table::at $known tt 1.80 27 clk_wl_ns} "*two supplies*"
}

report table_outside_grid {
    refuses {timing_table::at $known ss 1.50 27 clk_wl_ns} "*supply 1.5*outside*"
    refuses {timing_table::at $known ss 1.80 130 clk_wl_ns} "*temperature 130*outside*"
}

report table_grid_hole {
    set rows [timing_table::read [file join $cases timing_holes.tab]]
    refuses {timing_table::at $rows ss 1.80 27 clk_wl_ns} "*no row at 1.98 V, 125*"
}

report table_twice {
    refuses {timing_table::at [concat $known $known] ss 1.80 27 clk_wl_ns} "*two rows*"
}

# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

report table_line_round_trip {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] timing_round_trip.tab]
    set channel [open $path w]
    foreach row $known {
        puts $channel [timing_table::line {*}$row]
    }
    close $channel
    set again [timing_table::read $path]
    file delete $path
    near "centre" [timing_table::at $again ss 1.80 42.5 clk_wl_ns] 2.75
    near "hold" [timing_table::at $again ss 1.98 125 hold_ns] -0.05
}

report table_short_row {
    refuses {timing_table::read [file join $cases timing_short_row.tab]} "*9 fields, 10 needed*"
}

report table_old_format {
    refuses {timing_table::read [file join $cases timing_old_format.tab]} "*11 fields, 10 needed*"
}

report table_zero_delay {
    refuses {timing_table::read [file join $cases timing_zero_delay.tab]} "*wl_sae_ns = 0.0 is not positive*"
}

report table_fields_in_order {
    near "wl_sae" [timing_table::at $known ss 1.62 -40 wl_sae_ns] 0.5
    near "sae_dout" [timing_table::at $known ss 1.62 -40 sae_dout_ns] 0.6
    near "high_min" [timing_table::at $known ss 1.62 -40 high_min_ns] 2.0
    near "low_min" [timing_table::at $known ss 1.62 -40 low_min_ns] 1.5
    near "setup" [timing_table::at $known ss 1.62 -40 setup_ns] 0.3
}

report table_garbled {
    refuses {timing_table::read [file join $cases timing_garbled.tab]} "*'nan' is not a number*"
}

report table_empty {
    refuses {timing_table::read [file join $cases timing_empty.tab]} "*no row*"
}

report table_missing {
    refuses {timing_table::read [file join $cases timing_absent.tab]} "*no such file*"
}

# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

report figures_last_value {
    set text "wl_sae_ns = 0.1\nsetup_ns = 2.5e-01\nconst.wl_sae_ns = 0.2\n"
    set figures [timing_table::figures $text {wl_sae_ns setup_ns} run]
    near "wl_sae_ns" [dict get $figures wl_sae_ns] 0.2
    near "setup_ns" [dict get $figures setup_ns] 0.25
}

report figures_missing {
    refuses {timing_table::figures "setup_ns = 0.25\n" {setup_ns hold_ns} run} "*printed no hold_ns*"
}

report figures_garbled {
    refuses {timing_table::figures "hold_ns = nan\n" {hold_ns} run} "*not a number*"
}
