holsram16 power: alternating read and write at 100 MHz, controller on transistors
* ============================================================================
* power.sp: supply power of controller and core apart
* ============================================================================
.include ../spice/holsram16_core.sp
.include ../build/spice/holsram16_ctrl_gates.sp
.include power_stimulus.sp

.param vdd   = 1.8
.csparam half = {vdd/2}
.csparam supply = {vdd}

* supplies: controller and core apart
Vddc  vddc VSS {vdd}
Vddm  vddm VSS {vdd}
Vss   VSS  0   0

* bench clock: 100 MHz, in the stimulus. Reset is released after the
* falling edge at 5 ns; the controller is ready from the rising edge at
* 10 ns, and the first access starts at 20 ns.
Vrst   rst_s VSS PWL(0 0 5.75n 0 5.85n {vdd})
Rrst   rst_s rst_n 100

Xctrl clk rst_n ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ act wr a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ ready vddc VSS holsram16_ctrl_gates

Xcore clk act wr a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddm VSS holsram16_core

* output loads: a kit flip-flop's input and 10 fF on every bit
.include dout_load.sp

* start state: every cell and dout latch at 0
.include core_initial.sp

* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it; every printed figure stays within the
* bounds of the step comparisons (doc/notes/step_settings.md)
.option klu bypass=1
.control
save v(clk) i(vddc) i(vddm)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 50p 101.01n 0 50p

* start state in every cell and dout latch
.include core_initial_check.sp

* every node that the deck saves must be a vector: ngspice drops a missing
* one from save without a word
foreach node clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 dout15
  let found = 0
  let found = length(v($node))
  if found eq 0
    echo "Error: power: no node $node in the netlist"
    quit 1
  end
end

* read check, just before the next access
let read_errors = 0
let k = 0
while k lt accesses
  let word = word{$&k}
  if word ge 0
    let sample = first_e0 + k*period + 9.5n
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran level find v(dout$c) at=$&sample
      let bit = floor(word/2^$c) - 2*floor(word/2^($c + 1))
      let seen = level gt half
      if seen ne bit
        let read_errors = read_errors + 1
      end
    end
  end
  let k = k + 1
end

* mean power over whole accesses after the first two, read and write alike
let from = first_e0 + 2*period
let to = first_e0 + accesses*period
meas tran ctrl_amps avg i(vddc) from=$&from to=$&to
meas tran core_amps avg i(vddm) from=$&from to=$&to
let power_ctrl_mw = -ctrl_amps*supply*1000
let power_core_mw = -core_amps*supply*1000
let power_mw = power_ctrl_mw + power_core_mw
print power_mw power_ctrl_mw power_core_mw read_errors

* run statistics for the bench time table
rusage all
.endc
.end
