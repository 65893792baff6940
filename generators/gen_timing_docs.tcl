# ============================================================================
# gen_timing_docs.tcl: timing tables of the README and datasheet
# ============================================================================
# tclsh generators/gen_timing_docs.tcl COMMIT DATE [RUN]
# RUN is a finished sign-off run of signoff/holsram16.toml (default
# build/signoff/holsram16). Read access comes from its values.csv, the
# model's and the transistors' access times from its model bench logs, and
# setup, hold and the minimum high and low phases of clk from
# model/holsram16_timing.tab at each
# corner's point, as the model reads them. The tables are written between
# their marker lines in README.md and doc/datasheet.rst.

source [file join [file dirname [info script]] .. tcl timing_table.tcl]

proc fail {message} {
    puts stderr "gen_timing_docs: error: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh generators/gen_timing_docs.tcl COMMIT DATE \[RUN\]"
}
lassign $argv commit date run
if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
    fail "'$commit' is not a commit hash"
}
if {[catch {clock scan $date -format %Y-%m-%d}]} {
    fail "'$date' is not a date as YYYY-MM-DD"
}
if {$run eq ""} {
    set run build/signoff/holsram16
}

# ----------------------------------------------------------------------------
# Corners of the locked limits, in their order
# ----------------------------------------------------------------------------

set corners {}
foreach block [lrange [split [slurp signoff/holsram16.limits.toml] "\["] 1 end] {
    if {![string match {\[corner\]]*} "\[$block"]} continue
    set entry [dict create]
    foreach key {name process vdd temp} {
        if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $block -> value]} {
            fail "a corner of signoff/holsram16.limits.toml has no $key"
        }
        dict set entry $key $value
    }
    lappend corners $entry
}
if {[llength $corners] == 0} {
    fail "signoff/holsram16.limits.toml names no corner"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[catch {timing_table::read model/holsram16_timing.tab} rows]} {
    fail $rows
}

# rows of values.csv: row,where,value,unit,netlist
set values [dict create]
foreach line [lrange [split [string trim [slurp [file join $run spec values.csv]]] \n] 1 end] {
    set fields [split $line ,]
    if {[llength $fields] < 3} {
        fail "values.csv line '$line' has too few fields"
    }
    dict set values [lindex $fields 0],[lindex $fields 1] [lindex $fields 2]
}

proc value {row corner} {
    global values
    if {![dict exists $values $row,$corner]} {
        fail "values.csv holds no $row at $corner"
    }
    return [dict get $values $row,$corner]
}

proc printed {corner names} {
    global run
    set text [slurp [file join $run spec model $corner command.log]]
    if {[catch {timing_table::figures $text $names "the model bench at $corner"} figures]} {
        fail $figures
    }
    return $figures
}

set datasheet {}
set readme {}
foreach corner $corners {
    dict with corner {
        set at {}
        foreach field {setup_ns hold_ns high_min_ns low_min_ns} {
            if {[catch {timing_table::at $rows $process $vdd $temp $field} figure]} {
                fail $figure
            }
            dict set at $field $figure
        }
        set access [value read_access $name]
        lappend datasheet [list $name [format %.3f $access] [format %.3f [dict get $at setup_ns]] \
            [format %.3f [dict get $at hold_ns]] [format %.3f [dict get $at high_min_ns]] \
            [format %.3f [dict get $at low_min_ns]]]
        set bench [printed $name {model_access_ns transistor_access_ns access_error_pct}]
        lappend readme [format "| %s | %.4f | %.4f | %.3f | %.3f | %.3f |" $name \
            [dict get $bench model_access_ns] [dict get $bench transistor_access_ns] \
            [dict get $bench access_error_pct] [dict get $at setup_ns] [dict get $at hold_ns]]
    }
}

# ----------------------------------------------------------------------------
# Tables between their markers
# ----------------------------------------------------------------------------

set origin "sign-off run of commit $commit on $date"

set lines [list \
    ".. timing table: typed out by generators/gen_timing_docs.tcl from the $origin" \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "" \
    "   * - Corner" \
    "     - Read access" \
    "     - Setup" \
    "     - Hold" \
    "     - Minimum high phase" \
    "     - Minimum low phase"]
foreach row $datasheet {
    lappend lines "   * - [lindex $row 0]"
    foreach cell [lrange $row 1 end] {
        lappend lines "     - $cell"
    }
}
lappend lines "" ".. end of timing table"
set rst [join $lines \n]

set lines [list \
    "<!-- model table: typed out by generators/gen_timing_docs.tcl from the $origin -->" \
    "" \
    "| corner | model | transistors | error % | setup | hold |" \
    "|---|---|---|---|---|---|" \
    {*}$readme \
    "" \
    "<!-- end of model table -->"]
set markdown [join $lines \n]

proc replace {path begin end text} {
    set old [slurp $path]
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first < 0 || $last < $first} {
        fail "$path has no markers '$begin' ... '$end'"
    }
    set last [expr {$last + [string length $end] - 1}]
    set channel [open $path w]
    puts -nonewline $channel [string replace $old $first $last $text]
    close $channel
}

replace doc/datasheet.rst ".. timing table:" ".. end of timing table" $rst
replace README.md "<!-- model table:" "<!-- end of model table -->" $markdown
puts "gen_timing_docs: wrote the timing tables of README.md and doc/datasheet.rst"
