# ============================================================================
# clock_unbuffer.tcl: takes the clock tree's buffers back out
# ============================================================================
# Sourced by post_cts.tcl before timing repair. clk has 24 sinks, the
# controller's flip-flops, which the bench clock drives straight, as it
# drives the core's CLK. A tree delays every register against the core's
# CLK and draws power every cycle, so it is removed and its sinks
# reconnected to the net that fed it, leaves first.

proc clock_buffer {inst} {
    return [string match sky130_fd_sc_hd__clkbuf_* [[$inst getMaster] getName]]
}

set block [ord::get_db_block]
foreach inst [$block getInsts] {
    if {[string match clkload* [$inst getName]]} {
        puts "clock_unbuffer: dummy load [$inst getName] removed"
        odb::dbInst_destroy $inst
    }
}

set removed 1
while {$removed} {
    set removed 0
    foreach inst [$block getInsts] {
        if {![clock_buffer $inst]} {
            continue
        }
        set input  [[$inst findITerm A] getNet]
        set output [[$inst findITerm X] getNet]
        set sinks {}
        set leaf 1
        foreach iterm [$output getITerms] {
            if {[$iterm getInst] eq $inst} {
                continue
            }
            if {[clock_buffer [$iterm getInst]]} {
                set leaf 0
            }
            lappend sinks $iterm
        }
        if {!$leaf} {
            continue
        }
        foreach iterm $sinks {
            $iterm disconnect
            $iterm connect $input
        }
        puts "clock_unbuffer: [$inst getName] removed, [llength $sinks] sinks onto [$input getName]"
        odb::dbInst_destroy $inst
        odb::dbNet_destroy $output
        set removed 1
    }
}

foreach inst [$block getInsts] {
    if {[clock_buffer $inst]} {
        error "clock_unbuffer: [$inst getName] is still in the design"
    }
}
