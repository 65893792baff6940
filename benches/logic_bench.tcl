# ============================================================================
# logic_bench.tcl: logic bench and reset test in Icarus
# ============================================================================
# Run from the project root by signoff, once, at no transistor corner.
# Figures go to stdout, everything else to stderr.

proc fail {message} {
    puts stderr "logic_bench: error: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

foreach name {SIGNOFF_DIR PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder  [file normalize $::env(SIGNOFF_DIR)]
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set library [list $kit/primitives.v $kit/sky130_fd_sc_hd.v]
set table   [file normalize model/holsram16_timing.tab]
set gates   build/flow/results/sky130hd/holsram16_ctrl/base/6_final.v
set started [clock milliseconds]

foreach path [concat $library $table $gates] {
    if {![file readable $path]} {
        fail "$path cannot be read (the netlist comes from make ctrl-flow)"
    }
}
file mkdir $folder

# compile, or stop; the image's log is kept beside it
# The logic bench runs the kit cells without delay, as the RTL; their unit
# delay (1 ns on kit cells alone) would put a_q and ACT 1 ns behind d_q and
# wr. The reset test keeps it, so that the routed netlist's cells settle in
# order.
proc compile {image top sources {unit_delay #1}} {
    global folder library
    if {[catch {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=$unit_delay -s $top -o $folder/$image.vvp \
            {*}$sources {*}$library 2>@1
    } message]} {
        fail "$image does not compile: $message"
    }
}

# run, keep the log, return the output
proc simulate {log image args} {
    global folder
    set failed [catch {exec vvp -n $folder/$image.vvp {*}$args 2>@1} output]
    set stream [open $folder/$log.log w]
    puts $stream $output
    close $stream
    if {$failed} {
        fail "$image $args failed: [lindex [split $output \n] end]"
    }
    return $output
}

# ----------------------------------------------------------------------------
# Logic bench: controller RTL inside the macro model, tt, 1.8 V, 27 C
# ----------------------------------------------------------------------------

compile logic logic_tb [list benches/logic_tb.sv {*}[lsort [glob model/*.sv]] rtl/holsram16_ctrl.sv] {}
set output [simulate logic logic +holsram16_table=$table]
if {![regexp {logic_tb: checks = (\d+) failures = (\d+)} $output -> checks failures]} {
    fail "the logic bench printed no result"
}
foreach line [split $output \n] {
    if {[string match "logic_tb: *" $line]} { puts stderr $line }
}

# ----------------------------------------------------------------------------
# Reset test: RTL and the routed netlist on the kit's models
# ----------------------------------------------------------------------------

compile reset_rtl reset_tb [list benches/reset_tb.sv rtl/holsram16_ctrl.sv]
compile reset_gates reset_tb [list benches/reset_tb.sv $gates]
set unknown 0
foreach image {reset_rtl reset_gates} {
    foreach inputs {x random} {
        set output [simulate ${image}_$inputs $image +inputs=$inputs]
        if {![regexp {unknown_outputs = (\d+)} $output -> count]} {
            fail "$image +inputs=$inputs printed no result"
        }
        regexp {reset_tb: [^\n]*} $output summary
        puts stderr "logic_bench: $image: $summary"
        incr unknown $count
    }
}

puts stderr [format "logic_bench: %d checks, wall time %.1f s" $checks \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "failures = $failures"
puts "unknown_outputs = $unknown"
