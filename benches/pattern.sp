holsram16 pattern: checkerboard and inverse at 100 MHz, controller in d_cosim
* ============================================================================
* pattern.sp: whole core on transistors, controller through d_cosim
* ============================================================================
* The deck runs one analysis, from its .control block and no dot card: an
* Icarus run can't be restarted, and in batch mode a dot card's analysis
* would run again after the block.
.include ../spice/holsram16_core.sp

.param vdd = 1.8
.csparam half = {vdd/2}

* supplies
Vddm  vddm VSS {vdd}
Vss   VSS  0   0

* bench clock, 100 MHz, through the source's 100 ohm into the core (its
* precharge interlock and dummy decode gate) and through the bridge into
* the pattern driver, as in the d_cosim check of mk/ctrl.mk. The pulse
* straight on the core's pin, with no resistor, took 192 s and 28 Newton
* iterations a time point over the first 40 ns at tt, against 29 s and 4
* with it. A d_osc logic clock in phase with the pulse, as the deck had
* when the core took no clock, left bits_ok at 0 although every read was
* right (doc/notes/pattern_logic_clock.md).
Vclk       clk_s VSS PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Rclk       clk_s clk 100

* reset, through the source's own impedance, released after the falling
* edge at 5 ns
Vrst   rst_s VSS PWL(0 0 6n 0 6.05n {vdd})
Rrst   rst_s rst_n 100

* analog to logic
Ain [clk rst_n dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [logic_clk logic_rst_n logic_dout15 logic_dout14 logic_dout13 logic_dout12
+ logic_dout11 logic_dout10 logic_dout9 logic_dout8 logic_dout7 logic_dout6
+ logic_dout5 logic_dout4 logic_dout3 logic_dout2 logic_dout1 logic_dout0]
+ to_logic
.model to_logic adc_bridge (in_low = {vdd/2} in_high = {vdd/2}
+ rise_delay = 1p fall_delay = 1p)

* pattern driver and controller in Icarus
* Its output delay is the clock-to-output of dfxtp_1 at ss_n40C_1v60.
Adriver [logic_clk logic_rst_n logic_dout15 logic_dout14 logic_dout13
+ logic_dout12 logic_dout11 logic_dout10 logic_dout9 logic_dout8 logic_dout7
+ logic_dout6 logic_dout5 logic_dout4 logic_dout3 logic_dout2 logic_dout1
+ logic_dout0] [logic_act logic_wr logic_a_q3
+ logic_a_q2 logic_a_q1 logic_a_q0 logic_d_q15 logic_d_q14 logic_d_q13
+ logic_d_q12 logic_d_q11 logic_d_q10 logic_d_q9 logic_d_q8 logic_d_q7
+ logic_d_q6 logic_d_q5 logic_d_q4 logic_d_q3 logic_d_q2 logic_d_q1 logic_d_q0
+ logic_bits_ok9 logic_bits_ok8 logic_bits_ok7 logic_bits_ok6 logic_bits_ok5
+ logic_bits_ok4 logic_bits_ok3 logic_bits_ok2 logic_bits_ok1 logic_bits_ok0]
+ driver
.model driver d_cosim (simulation = "ivlng" delay = 0.72n
+ sim_args = ["$ROOT/build/cosim/holsram16_pattern.vvp"])

* logic to analog, 50 ps edges
Aout [logic_act logic_wr logic_a_q3 logic_a_q2
+ logic_a_q1 logic_a_q0 logic_d_q15 logic_d_q14 logic_d_q13 logic_d_q12
+ logic_d_q11 logic_d_q10 logic_d_q9 logic_d_q8 logic_d_q7 logic_d_q6
+ logic_d_q5 logic_d_q4 logic_d_q3 logic_d_q2 logic_d_q1 logic_d_q0
+ logic_bits_ok9 logic_bits_ok8 logic_bits_ok7 logic_bits_ok6 logic_bits_ok5
+ logic_bits_ok4 logic_bits_ok3 logic_bits_ok2 logic_bits_ok1 logic_bits_ok0]
+ [act wr a_q3 a_q2 a_q1 a_q0 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10
+ d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 bits_ok9 bits_ok8 bits_ok7
+ bits_ok6 bits_ok5 bits_ok4 bits_ok3 bits_ok2 bits_ok1 bits_ok0] to_analog
.model to_analog dac_bridge (out_low = 0 out_high = {vdd} out_undef = {vdd/2}
+ t_rise = 50p t_fall = 50p)

* macro
Xcore clk act wr a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddm VSS holsram16_core

* output loads: a kit flip-flop's input and 10 fF on every bit
.include dout_load.sp

* start state: every cell and dout latch at 0
.include core_initial.sp

* 64 accesses from 20 ns, one a cycle; the last read is checked at the
* rising edge at 660 ns
* Only the count is kept: the whole core saved over 0.67 us would fill memory.
* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it; every printed figure stays within the
* bounds of the step comparisons (doc/notes/step_settings.md)
* method=trap in place of the configuration's gear: on the four-phase
* macro bits_ok stayed 512 at tt, ss_cold and 1.5 V in a third less time
* (doc/notes/step_settings.md); on this one the first 40 ns at tt took
* 192 s with trap and longer with gear before the clock's resistor
* (doc/notes/pattern_logic_clock.md)
.option klu bypass=1 method=trap
.control
* ngspice lowers trtol to 1 when a deck holds XSPICE devices. The analog
* default of 7, which every other transient deck runs with, is restored.
set xtrtol=7
save v(bits_ok0) v(bits_ok1) v(bits_ok2) v(bits_ok3) v(bits_ok4)
+ v(bits_ok5) v(bits_ok6) v(bits_ok7) v(bits_ok8) v(bits_ok9)
* 100 ps steps: bits_ok is the same as with 10 ps at tt and ss_cold, in a
* quarter of the time (doc/notes/step_settings.md)
tran 100p 667.01n 0 100p

* start state in every cell and dout latch
.include core_initial_check.sp

* the driver's count of bits read back as written, ten bits wide
let bits_ok = 0
foreach b 0 1 2 3 4 5 6 7 8 9
  meas tran bit find v(bits_ok$b) at=665n
  let bits_ok = bits_ok + (bit gt half)*2^$b
end
print bits_ok

* run statistics for the bench time table
rusage all
.endc

.end
