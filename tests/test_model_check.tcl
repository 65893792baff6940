# ============================================================================
# test_model_check.tcl: every device size through ngspice's model check
# ============================================================================
# Sign-off runs ngspice with ng_nomodcheck, so a size whose model bin fails
# BSIM4's parameter check (a negative Pclm or Dsub) still simulates, with a
# current far from the kit's tables. This test collects every (model, W, L)
# of the own blocks, the benches and the controller's netlist, the kit
# cells expanded, and loads one instance of each at every process without
# ng_nomodcheck. ngspice stops at the first fatal model, so a failing
# instance is dropped and the rest loaded again, to name every failing size.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {![info exists ::env(PDK_ROOT)]} {
    puts "FAIL model_check_sizes: PDK_ROOT is not set"
    exit 0
}
set processes    {tt ss ff sf fs}
set temperatures {-40 0 27 70 125}
set kit_spice    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set models       $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set work         build/tests/model_check

# SPICE value with a scale suffix; the netlists give sizes in um under
# the kit's scale of 1e-6, which makes 0.42 and 420000u the same width
proc spice_number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# SPICE lines of a file, continuations joined, comments dropped
proc spice_lines {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

# instance line: the last word without '=' is its model or subcircuit
proc instance_type {words} {
    set type ""
    foreach word $words {
        if {[string first = $word] < 0} { set type $word }
    }
    return $type
}

proc parameter {words name} {
    foreach word $words {
        if {[regexp -nocase "^${name}=(.+)$" $word -> value]} { return $value }
    }
    return ""
}

# the transistors and kit cells of one netlist
# The tie cell's poly resistors have no BSIM4 bin, so only fets are loaded.
proc scan {lines source} {
    global sizes cells
    foreach line $lines {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set type [string tolower [instance_type $words]]
        if {[string match sky130_fd_pr__*fet* $type]} {
            set w [spice_number [parameter $words w]]
            set l [spice_number [parameter $words l]]
            set nf [parameter $words nf]
            if {$nf eq ""} { set nf 1 }
            set key [list $type [format %.3f $w] [format %.3f $l] [expr {int([spice_number $nf])}]]
            if {![dict exists $sizes $key]} { dict set sizes $key $source }
        } elseif {[string match sky130_fd_sc_hd__* $type]} {
            dict set cells $type 1
        }
    }
}

proc report_fail {name why} {
    puts "FAIL $name: $why"
}

# ---------------------------------------------------------------- sizes
set sizes [dict create]
set cells [dict create]
set netlists [concat [lsort [glob -nocomplain spice/*.sp benches/*.sp benches/model/*.sp]] build/spice/holsram16_ctrl_gates.sp]
if {[catch {
    foreach path [list $kit_spice $models {*}$netlists] {
        if {![file readable $path]} { error "no file $path" }
    }
    foreach path $netlists { scan [spice_lines $path] $path }

    set kit [dict create]
    set current ""
    foreach line [spice_lines $kit_spice] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set kit $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne ""} {
            dict lappend kit $current $line
        }
    }
    foreach cell [lsort [dict keys $cells]] {
        if {![dict exists $kit $cell]} { error "kit cell $cell is not in $kit_spice" }
        scan [dict get $kit $cell] $cell
    }
    if {[dict size $sizes] == 0} { error "no device found" }
} message]} {
    report_fail model_check_sizes $message
    exit 0
}
puts "PASS model_check_sizes"

# ---------------------------------------------------------------- decks
file mkdir $work
# the kit's start-up file less ng_nomodcheck
set stream [open $work/.spiceinit w]
puts $stream "set ngbehavior=hsa\nset num_threads=1"
close $stream
set ::env(SPICE_USERINIT_DIR) [file normalize $work]

proc write_deck {path process keys} {
    global models temperatures
    set stream [open $path w]
    puts $stream "model check at $process"
    puts $stream ".lib $models $process"
    puts $stream "Vsupply vdd 0 1.8"
    set n 0
    foreach key $keys {
        lassign $key model w l nf
        # nfet from vdd to ground, pfet from ground to vdd, each on
        set pins [expr {[string match *pfet* $model] ? "0 0 vdd vdd" : "vdd vdd 0 0"}]
        puts $stream "Xsize$n $pins $model w=$w l=$l nf=$nf"
        incr n
    }
    puts $stream ".control"
    puts $stream "echo nomodcheck_set \$?ng_nomodcheck"
    puts $stream "foreach temperature $temperatures"
    puts $stream "  option temp=\$temperature"
    puts $stream "  op"
    puts $stream "  print i(vsupply)"
    puts $stream "end"
    puts $stream ".endc"
    puts $stream ".end"
    close $stream
}

proc describe {key bin} {
    global sizes
    lassign $key model w l nf
    return "[string map {sky130_fd_pr__ {}} $model] W $w L $l nf $nf ([dict get $sizes $key], bin $bin)"
}

foreach process $processes {
    set name model_check_$process
    set keys [lsort [dict keys $sizes]]
    set failures {}
    set broken ""
    while {$broken eq ""} {
        set deck $work/$process.sp
        write_deck $deck $process $keys
        # ngspice exits 1 on a fatal model; its output is read either way.
        # It writes its check's report, bsim4v5.out, where it runs.
        cd $work
        catch {exec ngspice -b [file tail $deck] 2>@1} log
        cd $root
        set stream [open $work/$process.log w]
        puts $stream $log
        close $stream
        if {![regexp -line {^nomodcheck_set 0$} $log]} {
            set broken "ng_nomodcheck is set, or the deck did not run (see $work/$process.log)"
            break
        }
        # first fatal model, if any: ngspice names the instance
        if {[regexp {Fatal error: detected during (\S+) parameter checking for\s+model (\S+) of device instance m\.xsize(\d+)\.} $log -> version bin index]} {
            set key [lindex $keys $index]
            set why {}
            foreach {-> line} [regexp -all -inline -line {^Fatal: (.*?)\.?$} $log] {
                if {[lsearch $why $line] < 0} { lappend why $line }
            }
            lappend failures "[describe $key [lindex [split $bin :] end]]: [join $why {, }]"
            set keys [lreplace $keys $index $index]
            if {[llength $keys] == 0} break
            continue
        }
        if {[regexp -line -nocase {^(fatal.*|error.*|.*aborted.*)$} $log -> line]} {
            set broken "ngspice: $line (see $work/$process.log)"
            break
        }
        if {[llength [regexp -all -inline -line {^i\(vsupply\) = \S+$} $log]] != [llength $temperatures]} {
            set broken "not every temperature printed its current (see $work/$process.log)"
            break
        }
        break
    }
    if {$broken ne ""} {
        report_fail $name $broken
    } elseif {[llength $failures] > 0} {
        report_fail $name "failing sizes: [join $failures {; }]"
    } else {
        puts "PASS $name"
    }
}
