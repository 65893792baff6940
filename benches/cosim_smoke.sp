holsram16 cosim smoke: pattern driver with d_q looped back to dout
* ============================================================================
* cosim_smoke.sp: d_cosim link check, no transistors
* ============================================================================
* $ROOT is the project root; the build rule writes it in before ngspice runs.
* The deck has no .control block: an Icarus run can't be restarted, so a
* second analysis in the same ngspice session would find it spent.

.option klu
.param vdd = 1.8

* clock 100 MHz, high phase first, and reset released after a falling edge
Vclk   clk   0 PULSE(0 {vdd} 10n 50p 50p 4.95n 10n)
Vrst   rst_n 0 PWL(0 0 16n 0 16.05n {vdd})

* analog to logic
Ain [clk rst_n] [logic_clk logic_rst_n] to_logic
.model to_logic adc_bridge (in_low = {vdd/2} in_high = {vdd/2}
+ rise_delay = 1p fall_delay = 1p)

* pattern driver and controller in Icarus
* Its output delay is the clock-to-output of dfxtp_1 at ss_n40C_1v60.
Adriver [logic_clk logic_rst_n logic_dout15 logic_dout14 logic_dout13
+ logic_dout12 logic_dout11 logic_dout10 logic_dout9 logic_dout8 logic_dout7
+ logic_dout6 logic_dout5 logic_dout4 logic_dout3 logic_dout2 logic_dout1
+ logic_dout0] [logic_act logic_wr logic_a_q3 logic_a_q2 logic_a_q1 logic_a_q0 logic_d_q15 logic_d_q14 logic_d_q13
+ logic_d_q12 logic_d_q11 logic_d_q10 logic_d_q9 logic_d_q8 logic_d_q7
+ logic_d_q6 logic_d_q5 logic_d_q4 logic_d_q3 logic_d_q2 logic_d_q1 logic_d_q0
+ logic_bits_ok9 logic_bits_ok8 logic_bits_ok7 logic_bits_ok6 logic_bits_ok5
+ logic_bits_ok4 logic_bits_ok3 logic_bits_ok2 logic_bits_ok1 logic_bits_ok0]
+ driver
.model driver d_cosim (simulation = "ivlng" delay = 0.72n
+ sim_args = ["$ROOT/build/cosim/holsram16_pattern.vvp"])

* logic to analog, 50 ps edges
Aout [logic_act logic_wr logic_a_q3 logic_a_q2 logic_a_q1 logic_a_q0 logic_d_q15 logic_d_q14 logic_d_q13 logic_d_q12
+ logic_d_q11 logic_d_q10 logic_d_q9 logic_d_q8 logic_d_q7 logic_d_q6
+ logic_d_q5 logic_d_q4 logic_d_q3 logic_d_q2 logic_d_q1 logic_d_q0
+ logic_bits_ok9 logic_bits_ok8 logic_bits_ok7 logic_bits_ok6 logic_bits_ok5
+ logic_bits_ok4 logic_bits_ok3 logic_bits_ok2 logic_bits_ok1 logic_bits_ok0]
+ [act wr a_q3 a_q2 a_q1 a_q0 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10
+ d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 bits_ok9 bits_ok8 bits_ok7
+ bits_ok6 bits_ok5 bits_ok4 bits_ok3 bits_ok2 bits_ok1 bits_ok0] to_analog
.model to_analog dac_bridge (out_low = 0 out_high = {vdd} out_undef = {vdd/2}
+ t_rise = 50p t_fall = 50p)

* stand-in memory: data in straight back to data out
* It returns the data word that the controller captures at each access,
* still there at the next rising edge, where the driver checks a read. On a
* read the driver presents the inverse of the checkerboard, which only the
* last 16 reads expect: 256 bits of 512.
Aloop [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+ d_q2 d_q1 d_q0] [logic_dout15 logic_dout14 logic_dout13 logic_dout12
+ logic_dout11 logic_dout10 logic_dout9 logic_dout8 logic_dout7 logic_dout6
+ logic_dout5 logic_dout4 logic_dout3 logic_dout2 logic_dout1 logic_dout0]
+ to_logic

* bits_ok at the end of the pattern
.tran 20p 1000n 0 20p
.meas tran bit0  FIND v(bits_ok0) AT=995n
.meas tran bit1  FIND v(bits_ok1) AT=995n
.meas tran bit2  FIND v(bits_ok2) AT=995n
.meas tran bit3  FIND v(bits_ok3) AT=995n
.meas tran bit4  FIND v(bits_ok4) AT=995n
.meas tran bit5  FIND v(bits_ok5) AT=995n
.meas tran bit6  FIND v(bits_ok6) AT=995n
.meas tran bit7  FIND v(bits_ok7) AT=995n
.meas tran bit8  FIND v(bits_ok8) AT=995n
.meas tran bit9  FIND v(bits_ok9) AT=995n
.meas tran bits_ok PARAM = ' (bit0 > vdd/2)*1 + (bit1 > vdd/2)*2 + (bit2 >
+ vdd/2)*4 + (bit3 > vdd/2)*8 + (bit4 > vdd/2)*16 + (bit5 > vdd/2)*32 + (bit6
+ > vdd/2)*64 + (bit7 > vdd/2)*128 + (bit8 > vdd/2)*256 + (bit9 > vdd/2)*512'

.end
