# ============================================================================
# test_macro_model.tcl: known answers, X cases and bad tables of the model
# ============================================================================
# Cases run on tests/cases/macro_model_known.tab. At tt 1.62 V -40 C a read
# needs a high phase of 2.50 ns and a low phase before it of 1.50 ns, and a
# write the same high phase.
#
# The tt and ss images compile the kit's cells without delay, so ACT rises
# at the clock edge. The tt_unit image compiles them as the datasheet's
# model section gives (UNIT_DELAY=#1): the controller's flip-flops then put
# ACT 1 ns after the rising edge, and a high phase under 1 ns ends before
# ACT rises.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set work build/tests/macro_model
file mkdir $work

# images
foreach {image process unit_delay} {tt tt {} ss ss {} tt_unit tt #1} {
    if {[catch {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=$unit_delay -s macro_model_tb \
            -Pmacro_model_tb.PROCESS="$process" -o $work/$image.vvp \
            tests/cases/macro_model_tb.sv {*}[glob model/*.sv] rtl/holsram16_ctrl.sv \
            $kit/primitives.v $kit/sky130_fd_sc_hd.v 2>@1
    } message]} {
        puts "FAIL macro_model_build_$image: $message"
        exit 0
    }
}

# name, image, plusargs, expected: a word and an access time, a word, or a
# stop with an error
set cases {
    access_grid        tt {}                                  {3c5a 2.200}
    access_centre      tt {+vdd=1.80 +temp=42.5}              {3c5a 2.113}
    access_off_centre  tt {+vdd=1.71 +temp=83.75}             {3c5a 2.416}
    access_process     ss {}                                  {3c5a 3.000}
    supply_low         tt {+vdd=1.61}                         xxxx
    supply_high        tt {+vdd=1.99}                         xxxx
    supply_low_write   tt {+write_vdd=1.61}                   xxxx
    temperature_low    tt {+temp=-41}                         xxxx
    temperature_high   tt {+temp=126}                         xxxx
    setup_addr_inside  tt {+change=addr +on=read +at=-0.05}   xxxx
    setup_addr_outside tt {+change=addr +on=read +at=-0.15}   3c5a
    setup_we_inside    tt {+change=we +on=write +at=-0.05}    xxxx
    setup_we_outside   tt {+change=we +on=write +at=-0.15}    3c5a
    setup_ce_inside    tt {+change=ce +on=read +at=-0.05}     xxxx
    setup_ce_outside   tt {+change=ce +on=read +at=-0.15}     3c5a
    hold_din_inside    tt {+change=din +on=write +at=0.03}    xxxx
    hold_din_outside   tt {+change=din +on=write +at=0.08}    3c5a
    hold_ce_inside     tt {+change=ce +on=read +at=0.03}      xxxx
    hold_ce_outside    tt {+change=ce +on=read +at=0.08}      3c5a
    hold_negative_edge tt {+holsram16_table=tests/cases/macro_model_negative_hold.tab +change=din +on=write +at=-0.05} xxxx
    hold_negative_late tt {+holsram16_table=tests/cases/macro_model_negative_hold.tab +change=din +on=write +at=0.03}  3c5a
    high_read_short    tt {+high=2.45}                        xxxx
    high_read_long     tt {+high=2.55}                        {3c5a 2.200}
    high_write_short   tt {+write_high=2.45}                  xxxx
    high_write_long    tt {+write_high=2.55}                  3c5a
    high_process       ss {+high=3.45}                        xxxx
    low_read_short     tt {+low=1.45}                         xxxx
    low_read_long      tt {+low=1.55}                         {3c5a 2.200}
    low_write_short    tt {+write_low=1.45}                   xxxx
    low_write_long     tt {+write_low=1.55}                   3c5a
    low_centre_short   tt {+vdd=1.80 +temp=42.5 +low=1.40}    xxxx
    low_centre_long    tt {+vdd=1.80 +temp=42.5 +low=1.45}    3c5a
    unwritten          tt {+unwritten}                        xxxx
    unit_access_grid   tt_unit {}                             {3c5a 2.200}
    unit_high_read_under_act  tt_unit {+high=0.5}             xxxx
    unit_high_read_before_act tt_unit {+high=0.9}             xxxx
    unit_high_read_short      tt_unit {+high=2.45}            xxxx
    unit_high_read_long       tt_unit {+high=2.55}            {3c5a 2.200}
    unit_high_write_under_act tt_unit {+write_high=0.5}       xxxx
    unit_high_write_long      tt_unit {+write_high=2.55}      3c5a
    unit_low_read_short       tt_unit {+low=1.45}             xxxx
    unit_supply_low           tt_unit {+vdd=1.61}             xxxx
    unit_unwritten            tt_unit {+unwritten}            xxxx
    table_missing      tt {+holsram16_table=tests/cases/macro_model_absent.tab}    error
    table_garbled      tt {+holsram16_table=tests/cases/macro_model_garbled.tab}   error
    table_short_row    tt {+holsram16_table=tests/cases/macro_model_short_row.tab} error
    table_old_format   tt {+holsram16_table=tests/cases/macro_model_old_format.tab} error
    table_holes        tt {+holsram16_table=tests/cases/macro_model_holes.tab}     error
    table_empty        tt {+holsram16_table=tests/cases/macro_model_empty.tab}     error
}

foreach {case image plusargs expected} $cases {
    set name macro_model_$case
    set failed [catch {exec vvp -n $work/$image.vvp {*}$plusargs 2>@1} output]

    if {$expected eq "error"} {
        if {$failed && [regexp {holsram16: } $output]} {
            puts "PASS $name"
        } else {
            puts "FAIL $name: the model did not stop with an error"
        }
        continue
    }
    if {$failed} {
        puts "FAIL $name: vvp failed: [lindex [split $output \n] 0]"
        continue
    }
    if {![regexp {dout = (\S+)} $output -> word]
        || ![regexp {access_ns = (\S+)} $output -> access]} {
        puts "FAIL $name: no dout or access_ns in the output"
        continue
    }
    lassign $expected want_word want_access
    if {$word ne $want_word} {
        puts "FAIL $name: dout = $word, expected $want_word"
    } elseif {$want_access ne "" && abs($access - $want_access) > 0.002} {
        puts "FAIL $name: access_ns = $access, expected $want_access"
    } else {
        puts "PASS $name"
    }
}
