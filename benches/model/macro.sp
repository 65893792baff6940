holsram16 model bench: the model's sequence on the whole macro
* ============================================================================
* macro.sp: two writes and two reads on transistors
* ============================================================================
.include header.spice
.include cells.spice
.include ../../spice/holsram16_core.sp
.include ../../build/spice/holsram16_ctrl_gates.sp

.csparam half = {vdd/2}

* ---------------------------------------------------------------- supplies
* controller and core apart
Vddc  vddc VSS {vdd}
Vddm  vddm VSS {vdd}
Vss   VSS  0   0

* ---------------------------------------------------------------- probes
* circuit temperature as a voltage, 1 V a degree
Btemp  temp_probe 0 V=temper
Rtemp  temp_probe 0 1meg

* ---------------------------------------------------------------- schedule
* 100 MHz, high phase first, as in the access bench; rst_n is released
* after the falling edge, the edge at 10 ns sets ready, and four accesses
* follow, E0 at 20 ns + 10 ns k. Inputs move at E0 + 5.5 ns.
*  access  0       1       2       3
*  op      W       W       R       R
*  row     15      0       15      0
*  data    0xC3A5  0x3C5A  0xC3A5  0x3C5A
* The second read moves every dout bit. benches/model/model_tb.sv runs the
* same sequence on the model.
Vclk   clk_s VSS PWL(0 0 0.05n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0
+ 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0
+ 40n 0 40.05n {vdd} 45n {vdd} 45.05n 0 50n 0 50.05n {vdd} 55n {vdd} 55.05n 0)
Rclk   clk_s clk 100
Vrst   rst_s VSS PWL(0 0 8.75n 0 8.85n {vdd})
Rrst   rst_s rst_n 100
Vce    ce_s  VSS PWL(0 {vdd} 1n {vdd})
Rce    ce_s  ce  100
Vwe    we_s  VSS PWL(0 {vdd} 35.5n {vdd} 35.6n 0)
Rwe    we_s  we  100
Vaddr  addr_s VSS PWL(0 {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
Raddr0 addr_s addr0 100
Raddr1 addr_s addr1 100
Raddr2 addr_s addr2 100
Raddr3 addr_s addr3 100
* data: 0xC3A5 from the start, every bit moving at each step
Vdin0   din0_s   VSS PWL(0 {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
Rdin0   din0_s   din0   100
Vdin1   din1_s   VSS PWL(0 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd})
Rdin1   din1_s   din1   100
Vdin2   din2_s   VSS PWL(0 {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
Rdin2   din2_s   din2   100
Vdin3   din3_s   VSS PWL(0 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd})
Rdin3   din3_s   din3   100
Vdin4   din4_s   VSS PWL(0 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd})
Rdin4   din4_s   din4   100
Vdin5   din5_s   VSS PWL(0 {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
Rdin5   din5_s   din5   100
Vdin6   din6_s   VSS PWL(0 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd})
Rdin6   din6_s   din6   100
Vdin7   din7_s   VSS PWL(0 {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
Rdin7   din7_s   din7   100
Vdin8   din8_s   VSS PWL(0 {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
Rdin8   din8_s   din8   100
Vdin9   din9_s   VSS PWL(0 {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
Rdin9   din9_s   din9   100
Vdin10  din10_s  VSS PWL(0 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd})
Rdin10  din10_s  din10  100
Vdin11  din11_s  VSS PWL(0 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd})
Rdin11  din11_s  din11  100
Vdin12  din12_s  VSS PWL(0 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd})
Rdin12  din12_s  din12  100
Vdin13  din13_s  VSS PWL(0 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd})
Rdin13  din13_s  din13  100
Vdin14  din14_s  VSS PWL(0 {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
Rdin14  din14_s  din14  100
Vdin15  din15_s  VSS PWL(0 {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
Rdin15  din15_s  din15  100

* ---------------------------------------------------------------- macro
Xctrl clk rst_n ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ act wr a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ ready vddc VSS holsram16_ctrl_gates

Xcore clk act wr a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddm VSS holsram16_core

* output loads and start state, as in the access bench
.include ../dout_load.sp
.include ../core_initial.sp

* ---------------------------------------------------------------- analysis
* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it; every printed figure stays within the
* bounds of the step comparisons (doc/notes/step_settings.md)
.option klu bypass=1
.control
set num_threads=1
save v(clk) v(temp_probe) v(vddm)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* print step and step limit, as compared in doc/notes/step_settings.md
let step = 20p
tran $&step 60.01n 0 $&step

* start state in every cell and dout latch
.include ../core_initial_check.sp

* every node that the deck saves must be a vector: ngspice drops a missing
* one from save without a word
foreach node clk temp_probe vddm dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
  let found = 0
  let found = length(v($node))
  if found eq 0
    echo "Error: macro: no node $node in the netlist"
    quit 1
  end
end

* each read: clk 50 % at E0 to the last dout bit that moves, and every
* bit against the word before sae and just before the next access
compose reads values 2 3
compose words values 50085 15450
let before = 0
foreach n 0 1
  let k = reads[$n]
  let word = words[$n]
  let start = 20n + k*10n - 0.5n
  meas tran edge when v(clk)=$&half rise=1 td=$&start
  let last = 0
  let errors = 0
  let sample = edge + 9.4n
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = floor(word/2^$c) - 2*floor(word/2^($c + 1))
    let old = floor(before/2^$c) - 2*floor(before/2^($c + 1))
    if bit ne old
      meas tran arrival when v(dout$c)=$&half cross=1 td=$&edge
      let last = arrival gt last ? arrival : last
    end
    meas tran prior find v(dout$c) at=$&edge
    let errors = errors + ((prior gt half) ne old)
    meas tran level find v(dout$c) at=$&sample
    let errors = errors + ((level gt half) ne bit)
  end
  let access_ns_$n = (last - edge)*1e9
  let read_errors_$n = errors
  let before = word
end

* grid point as simulated
meas tran grid_temp find v(temp_probe) at=1n
meas tran grid_vdd find v(vddm) at=1n
print access_ns_0 access_ns_1 read_errors_0 read_errors_1 grid_temp grid_vdd
rusage all
.endc
.end
