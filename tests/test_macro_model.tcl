# ============================================================================
# test_macro_model.tcl: known answers, X cases and bad tables of the model
# ============================================================================
# Cases run on tests/cases/macro_model_known.tab. At tt 1.62 V -40 C a read
# needs a period of 0.50 ns to sense before precharge and a write 0.75 ns
# to hold the row open for write_ns with wden. At 1.98 V -40 C the row
# develops for the period less 0.30 ns, against 0.20 ns; at 1.62 V 125 C
# precharge needs 1.00 ns, the time from E3 to E4.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set work build/tests/macro_model
file mkdir $work

# images
foreach process {tt ss} {
    if {[catch {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s macro_model_tb \
            -Pmacro_model_tb.PROCESS="$process" -o $work/$process.vvp \
            tests/cases/macro_model_tb.sv {*}[glob model/*.sv] rtl/holsram16_ctrl.sv \
            $kit/primitives.v $kit/sky130_fd_sc_hd.v 2>@1
    } message]} {
        puts "FAIL macro_model_build_$process: $message"
        exit 0
    }
}

# name, image, plusargs, expected: a word and an access time, a word, or a
# stop with an error
set cases {
    access_grid        tt {}                                  {3c5a 4.000}
    access_centre      tt {+vdd=1.80 +temp=42.5}              {3c5a 3.900}
    access_off_centre  tt {+vdd=1.71 +temp=83.75 +period=3.0} {3c5a 4.650}
    access_process     ss {}                                  {3c5a 4.500}
    supply_low         tt {+vdd=1.61}                         xxxx
    supply_high        tt {+vdd=1.99}                         xxxx
    supply_low_write   tt {+write_vdd=1.61}                   xxxx
    temperature_low    tt {+temp=-41}                         xxxx
    temperature_high   tt {+temp=126}                         xxxx
    setup_addr_inside  tt {+change=addr +on=read +at=-0.05}   xxxx
    setup_addr_outside tt {+change=addr +on=read +at=-0.15}   3c5a
    setup_we_inside    tt {+change=we +on=write +at=-0.05}    xxxx
    setup_we_outside   tt {+change=we +on=write +at=-0.15}    3c5a
    hold_din_inside    tt {+change=din +on=write +at=0.03}    xxxx
    hold_din_outside   tt {+change=din +on=write +at=0.08}    3c5a
    hold_ce_inside     tt {+change=ce +on=read +at=0.03}      xxxx
    hold_ce_outside    tt {+change=ce +on=read +at=0.08}      3c5a
    hold_negative_edge tt {+holsram16_table=tests/cases/macro_model_negative_hold.tab +change=din +on=write +at=-0.05} xxxx
    hold_negative_late tt {+holsram16_table=tests/cases/macro_model_negative_hold.tab +change=din +on=write +at=0.03}  3c5a
    period_read_short  tt {+period=0.45}                      xxxx
    period_read_long   tt {+period=0.8}                       {3c5a 2.300}
    period_write_short tt {+write_period=0.7}                 xxxx
    period_write_long  tt {+write_period=0.8}                 3c5a
    develop_short      tt {+vdd=1.98 +period=0.45}            xxxx
    develop_long       tt {+vdd=1.98 +period=0.55}            3c5a
    precharge_short    tt {+temp=125 +period=0.9}             xxxx
    precharge_long     tt {+temp=125 +period=1.1}             3c5a
    unwritten          tt {+unwritten}                        xxxx
    table_missing      tt {+holsram16_table=tests/cases/macro_model_absent.tab}    error
    table_garbled      tt {+holsram16_table=tests/cases/macro_model_garbled.tab}   error
    table_short_row    tt {+holsram16_table=tests/cases/macro_model_short_row.tab} error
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
