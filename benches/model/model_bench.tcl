# ============================================================================
# model_bench.tcl: timing table from block benches, model against transistors
# ============================================================================
# Run from the project root by signoff, once per corner. Figures go to
# stdout, everything else to stderr.

source [file join [file dirname [info script]] .. .. tcl timing_table.tcl]

proc fail {message} {
    puts stderr "model_bench: error: $message"
    exit 1
}

proc note {message} {
    puts stderr "model_bench: $message"
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root     [pwd]
set decks    [file join $root benches model]
set supplies {1.62 1.98}
set temperatures {-40 125}
set blocks   {capture column path}

# Block runs side by side (at most 1.2 GB each: the path deck 1.2, the
# capture deck 0.8, the column deck 0.7), as many as the cores that the
# bench may use (nproc follows CPU affinity) and the memory hold, at most
# three, then the macro run alone (3.2 GB), so that the bench holds no more
# than the 3.3 GB a job on which the Makefile's job count is based. The
# planted sense fault reruns this bench alone at ss_cold.
# signoff sets OMP_NUM_THREADS for ngspice, which nproc would return
proc block_jobs {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores]
            || ![string is integer -strict $cores]} {
        set cores 1
    }
    set memory $cores
    if {![catch {open /proc/meminfo r} channel]} {
        set text [read $channel]
        close $channel
        if {[regexp -line {^MemAvailable:\s+([0-9]+) kB} $text -> kilobytes]} {
            set memory [expr {$kilobytes / 1300000}]
        }
    }
    return [expr {max(1, min(3, $cores, $memory))}]
}
set jobs [block_jobs]

# MODEL_BENCH_GRID=full runs the block decks at all four grid points even
# where the corner sits on one (make model-table)
set full_grid 0
if {[info exists ::env(MODEL_BENCH_GRID)] && $::env(MODEL_BENCH_GRID) ne ""} {
    if {$::env(MODEL_BENCH_GRID) ne "full"} {
        fail "MODEL_BENCH_GRID is '$::env(MODEL_BENCH_GRID)', not full"
    }
    set full_grid 1
}

# MODEL_BENCH_STEP sets every deck's print step and step limit, for the
# comparisons that chose each deck's own
set step ""
if {[info exists ::env(MODEL_BENCH_STEP)] && $::env(MODEL_BENCH_STEP) ne ""} {
    set step $::env(MODEL_BENCH_STEP)
    if {![regexp {^[0-9.]+[pn]$} $step]} {
        fail "MODEL_BENCH_STEP is '$step', not a time such as 10p"
    }
}

# What each deck prints, and the failed measures that its search expects
set printed(path)    {clk_wl_ns wl_sae_ns clk_sae_ns clk_wl_write_ns sae_in_write
    fall_pre_read_ns fall_pre_write_ns low_read_ns low_write_ns grid_temp grid_vdd}
set printed(column)  {sae_dout_ns wl_flip_ns restore_ns read_errors write_errors start_held
    grid_temp grid_vdd}
set printed(capture) {setup_ns hold_ns grid_temp grid_vdd}
set printed(macro)   {access_ns_0 access_ns_1 read_errors_0 read_errors_1 grid_temp grid_vdd}
set expected_failures(path)    {}
set expected_failures(column)  {}
set expected_failures(capture) {arrival}
set expected_failures(macro)   {}

# The table's fields of one grid point from its three block decks.
#  clk_wl, wl_sae: the path deck's read of row 15.
#  sae_dout: the column deck's reads, drawn column and schematic twin.
#  high_min: the longer of clk to sae in the read (path) and clk to the
#   written cell's flip (the path deck's write to its wordline, the column
#   deck's wordline to the flip).
#  low_min: the falling clk to the later of the replica bitline back at
#   90 % and sae below 10 % (path), and of column 15's bitlines back at
#   90 % (the path deck's falling clk to precharge on, the column deck's
#   precharge on to the bitlines), read and write alike.
proc table_fields {figures} {
    set high [expr {max([dict get $figures clk_sae_ns],
        [dict get $figures clk_wl_write_ns] + [dict get $figures wl_flip_ns])}]
    set restore [dict get $figures restore_ns]
    set low [expr {max([dict get $figures low_read_ns], [dict get $figures low_write_ns],
        [dict get $figures fall_pre_read_ns] + $restore,
        [dict get $figures fall_pre_write_ns] + $restore)}]
    return [dict create \
        clk_wl_ns   [dict get $figures clk_wl_ns] \
        wl_sae_ns   [dict get $figures wl_sae_ns] \
        sae_dout_ns [dict get $figures sae_dout_ns] \
        high_min_ns $high \
        low_min_ns  $low \
        setup_ns    [dict get $figures setup_ns] \
        hold_ns     [dict get $figures hold_ns]]
}

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $::env($name)]} {
        fail "$name names $::env($name), which cannot be read"
    }
}
foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![string is double -strict $::env($name)]} {
        fail "$name is '$::env($name)', not a number"
    }
}
set process $::env(SIGNOFF_PROCESS)
if {$process ni $timing_table::processes} {
    fail "SIGNOFF_PROCESS is '$process', not one of $timing_table::processes"
}
set vdd     $::env(SIGNOFF_VDD)
set temp    $::env(SIGNOFF_TEMP)
set folder  [file normalize $::env(SIGNOFF_DIR)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]

# A corner on a grid point takes every table entry from that point: the
# bilinear weights of the other three are exactly zero there, so only that
# point's block decks run. Elsewhere all four run.
proc on_grid {value lines} {
    foreach line $lines {
        if {abs($value - $line) < 1e-9} {
            return $line
        }
    }
    return ""
}
set grid_vdd  [on_grid $vdd $supplies]
set grid_temp [on_grid $temp $temperatures]
if {!$full_grid && $grid_vdd ne "" && $grid_temp ne ""} {
    set points [list [list $grid_vdd $grid_temp]]
} else {
    set points {}
    foreach supply $supplies {
        foreach temperature $temperatures {
            lappend points [list $supply $temperature]
        }
    }
}
note "block decks at [join [lmap point $points {format "%s V, %s C" {*}$point}] {; }], $jobs at a time"

# ----------------------------------------------------------------------------
# Headers of the grid points
# ----------------------------------------------------------------------------

# signoff's header sets the corner's temperature with one .temp line and its
# supply with one .param vdd line; each grid point gets a copy with both
# replaced. Every file stays in the run's folder, where benches/bench_times.tcl
# finds the logs.
set channel [open $::env(SIGNOFF_HEADER) r]
set header [read $channel]
close $channel
foreach {pattern what} {{(?m)^\.temp\s+\S+\s*$} ".temp" {(?m)^\.param\s+vdd\s*=\s*\S+\s*$} ".param vdd"} {
    set count [regexp -all $pattern $header]
    if {$count != 1} {
        fail "the header holds $count $what lines, not one"
    }
}

proc point_name {supply temperature} {
    return [format "%sv_%sc" $supply $temperature]
}

foreach point $points {
    lassign $point supply temperature
    set text [regsub {(?m)^\.temp\s+\S+\s*$} $header ".temp $temperature"]
    set text [regsub {(?m)^\.param\s+vdd\s*=\s*\S+\s*$} $text ".param vdd=$supply"]
    set channel [open [file join $folder header_[point_name $supply $temperature].spice] w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# A copy of a deck of benches/model in the run's folder: header.spice and
# cells.spice become the point's header and signoff's netlist, every other
# include an absolute path.
proc place_deck {block name header_path} {
    global decks netlist step folder
    set channel [open [file join $decks $block.sp] r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            switch -- $path {
                header.spice { set path $header_path }
                cells.spice  { set path $netlist }
                default      { set path [file normalize [file join $decks $path]] }
            }
            if {![file readable $path]} {
                fail "$block.sp includes $path, which cannot be read"
            }
            set line ".include \"$path\""
        }
        if {$step ne "" && [regexp {^let step = } $line]} {
            set line "let step = $step"
        }
        lappend lines $line
    }
    if {[llength [lsearch -all -regexp $lines {^let step = }]] != 1} {
        fail "$block.sp sets its step in other than one line"
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $deck
}

set queue {}
set macro_job [list macro $vdd $temp [place_deck macro macro [file normalize $::env(SIGNOFF_HEADER)]]]
foreach block $blocks {
    foreach point $points {
        lassign $point supply temperature
        set name [point_name $supply $temperature]
        lappend queue [list $block $supply $temperature [place_deck $block ${block}_$name \
            [file join $folder header_$name.spice]]]
    }
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set running 0
set pending [llength $queue]

proc start_next {} {
    global queue running
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue job]
    lassign $job block supply temperature deck
    set log [open [file rootname $deck].log w]
    set command [list sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh \
        [file dirname $deck] [file tail $deck]]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $log $job]
    incr running
}

# Copies a run's output to its log, and at its end starts the next run.
proc finish {channel log job} {
    global running pending outcome
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    lassign $job block supply temperature deck
    set outcome($block,$supply,$temperature) [list $status $message]
    note [format "%-7s at %s V, %s C done (exit %d)" $block $supply $temperature $status]
    incr running -1
    incr pending -1
    start_next
}

set started [clock seconds]
while {$running < $jobs && [llength $queue] > 0} {
    start_next
}
while {$pending > 0} {
    vwait pending
}
set queue [list $macro_job]
set pending 1
start_next
while {$pending > 0} {
    vwait pending
}
note "ngspice runs took [expr {[clock seconds] - $started}] s"

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# Figures of one run, after its log has been searched for errors and the
# temperature and supply it ran at have been checked.
proc results {block supply temperature} {
    global folder printed expected_failures outcome
    set name [expr {$block eq "macro" ? "macro" : "${block}_[point_name $supply $temperature]"}]
    set log [file join $folder $name.log]
    set what "$block at $supply V, $temperature C"
    lassign $outcome($block,$supply,$temperature) status message
    if {![file readable $log]} {
        fail "$what wrote no log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "$what: ngspice exited with an error ($message); see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|no such vector|singular matrix|can't find|could not find|unknown subckt|capture: error} $line]} {
            if {[regexp -nocase {^\s*error: measure\s+(\w+)} $line -> name]
                    && $name in $expected_failures($block)} {
                continue
            }
            fail "$what: [string trim $line]; see $log"
        }
    }
    set analysed [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {[llength $analysed] == 0} {
        fail "$what ran no analysis; see $log"
    }
    foreach {-> value} $analysed {
        if {abs($value - $temperature) > 0.001} {
            fail "$what ran an analysis at $value C; see $log"
        }
    }
    if {[catch {timing_table::figures $text $printed($block) $what} figures]} {
        fail "$figures; see $log"
    }
    if {abs([dict get $figures grid_temp] - $temperature) > 0.001
            || abs([dict get $figures grid_vdd] - $supply) > 0.0001} {
        fail [format "%s ran at %g V, %g C" $what [dict get $figures grid_vdd] [dict get $figures grid_temp]]
    }
    note [format "%-7s ran at %g V, %g C" $block [dict get $figures grid_vdd] [dict get $figures grid_temp]]
    return $figures
}

# table rows of this process, from the points run
set rows {}
set lines {}
foreach point $points {
    lassign $point supply temperature
    set figures [dict merge \
        [results path $supply $temperature] \
        [results column $supply $temperature] \
        [results capture $supply $temperature]]
    foreach name {read_errors write_errors} {
        if {[dict get $figures $name] != 0} {
            fail "the column deck gave $name = [dict get $figures $name] at $supply V, $temperature C"
        }
    }
    if {[dict get $figures start_held] != 34} {
        fail "the column deck held its start state in [dict get $figures start_held] of 34 latches at $supply V, $temperature C"
    }
    if {[dict get $figures sae_in_write] != 0} {
        fail "the path deck fired sae in its write at $supply V, $temperature C"
    }
    set figures [table_fields $figures]
    lappend rows [list $process [expr {double($supply)}] [expr {double($temperature)}] $figures]
    lappend lines [timing_table::line $process $supply $temperature $figures]
}
set table [file join $folder holsram16_timing.tab]
set channel [open $table w]
puts $channel "# Rows of process $process from benches/model/model_bench.tcl, corner $::env(SIGNOFF_CORNER)"
puts $channel "# process  vdd_v  temp_c  [join $timing_table::fields {  }]"
puts $channel [join $lines \n]
close $channel

# The model reads a full grid. On a grid point the other three rows come
# from the committed table; their weights are zero, which is checked below
# against the row run here.
set model_rows $rows
set model_lines $lines
if {[llength $points] == 1} {
    set committed [file join $root model holsram16_timing.tab]
    if {[catch {timing_table::read $committed} found]} {
        fail $found
    }
    foreach supply $supplies {
        foreach temperature $temperatures {
            if {$supply == $grid_vdd && $temperature == $grid_temp} {
                continue
            }
            set match [lsearch -all -inline -exact -index 0 $found $process]
            set match [lmap row $match {
                if {[lindex $row 1] != $supply || [lindex $row 2] != $temperature} continue
                set row
            }]
            if {[llength $match] != 1} {
                fail "$committed holds [llength $match] rows of $process at $supply V, $temperature C, not one"
            }
            lappend model_rows [lindex $match 0]
            lappend model_lines [timing_table::line {*}[lindex $match 0]]
        }
    }
    set figures [lindex $rows 0 3]
    foreach name $timing_table::fields {
        if {[catch {timing_table::at $model_rows $process $vdd $temp $name} value]} {
            fail $value
        }
        if {$value != [dict get $figures $name]} {
            fail "$name at the grid point reads $value from the full grid against [dict get $figures $name] run"
        }
    }
}
set model_table [file join $folder model_input.tab]
set channel [open $model_table w]
puts $channel "# Table that the model reads, process $process, corner $::env(SIGNOFF_CORNER)"
if {[llength $points] == 1} {
    puts $channel "# Row at $grid_vdd V, $grid_temp C from this run; the other three, of zero"
    puts $channel "# weight at the corner, from model/holsram16_timing.tab"
}
puts $channel "# process  vdd_v  temp_c  [join $timing_table::fields {  }]"
puts $channel [join $model_lines \n]
close $channel

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [concat [lsort [glob -nocomplain model/*.sv]] rtl/holsram16_ctrl.sv \
    [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] benches/model/model_tb.sv]
if {[llength [glob -nocomplain model/*.sv]] == 0} {
    fail "model/ holds no SystemVerilog"
}
set image [file join $folder model_tb.vvp]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s holsram16_model_tb \
        -P holsram16_model_tb.PROCESS="$process" -o $image {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $image +vdd=$vdd +temp=$temp +holsram16_table=$model_table 2>@1} text]} {
    fail "vvp: $text"
}
set channel [open [file join $folder model_tb.log] w]
puts $channel $text
close $channel
if {[catch {timing_table::figures $text {model_access_ns_0 model_access_ns_1 model_read_errors} "the model"} model]} {
    fail $model
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set macro [results macro $vdd $temp]
set error 0
foreach read {0 1} {
    set transistors [dict get $macro access_ns_$read]
    set modelled [dict get $model model_access_ns_$read]
    set error [expr {max($error, abs($modelled - $transistors) / $transistors * 100)}]
    note [format "read %d: model %.4f ns, transistors %.4f ns" $read $modelled $transistors]
}
puts [format "access_error_pct = %.3f" $error]
puts [format "model_access_ns = %.4f" [expr {max([dict get $model model_access_ns_0], [dict get $model model_access_ns_1])}]]
puts [format "transistor_access_ns = %.4f" [expr {max([dict get $macro access_ns_0], [dict get $macro access_ns_1])}]]
puts [format "model_read_errors = %d" [expr {int([dict get $model model_read_errors])}]]
puts [format "transistor_read_errors = %d" [expr {int([dict get $macro read_errors_0] + [dict get $macro read_errors_1])}]]
foreach name $timing_table::fields {
    if {[catch {timing_table::at $model_rows $process $vdd $temp $name} value]} {
        fail $value
    }
    puts [format "%s = %.4f" $name $value]
}
