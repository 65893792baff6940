# ============================================================================
# test_pattern_driver.tcl: march of the pattern driver in Icarus
# ============================================================================
# A good memory must give all 512 bits, and a memory whose decoder aliases
# addresses of equal parity, or with one stuck bit, must give fewer.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set work build/tests/pattern_driver
file mkdir $work

if {[catch {
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s pattern_driver_tb \
        -o $work/tb.vvp tests/cases/pattern_driver_tb.sv rtl/holsram16_pattern_driver.sv \
        rtl/holsram16_ctrl.sv $kit/primitives.v $kit/sky130_fd_sc_hd.v 2>@1
} message]} {
    puts "FAIL pattern_driver_build: $message"
    exit 0
}

foreach {memory want} {good 512 alias fewer stuck fewer} {
    set name pattern_driver_$memory
    if {[catch {exec vvp -n $work/tb.vvp +memory=$memory 2>@1} output]} {
        puts "FAIL $name: vvp failed: $output"
        continue
    }
    if {![regexp {bits_ok = (\d+)} $output -> bits]} {
        puts "FAIL $name: no bits_ok in the output"
        continue
    }
    if {$want eq "fewer" ? ($bits < 512) : ($bits == $want)} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: bits_ok = $bits, expected $want"
    }
}
