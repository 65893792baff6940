holsram16 access: core and controller on transistors, column 15 in place
* ============================================================================
* access.sp: read access, bitline split, glitch and control timing
* ============================================================================
.include ../spice/holsram16_core.sp
.include ../build/spice/holsram16_ctrl_gates.sp
.include access_stimulus.sp

.param vdd   = 1.8
.csparam half = {vdd/2}
.csparam supply = {vdd}

* supplies: controller and core apart
Vddc  vddc VSS {vdd}
Vddm  vddm VSS {vdd}
Vss   VSS  0   0

* bench clock (100 MHz, in the stimulus) and reset, released after the
* falling edge at 5 ns; the controller is ready from the rising edge at
* 10 ns, and the first access starts at 20 ns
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
save v(clk) v(xcore.sae_i) v(xcore.bl15) v(xcore.blb15) v(xcore.pre_b_i)
+ v(xcore.wlen_i) v(xcore.wden_i) v(xcore.rwl) v(xcore.rbl) v(xcore.xcol0.xr0.q) v(xcore.a_i0) v(xcore.a_i1) v(xcore.a_i2) v(xcore.a_i3)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5)
+ v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11)
+ v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
+ v(a_q0) v(a_q1) v(a_q2) v(a_q3)
+ v(d_q0) v(d_q1) v(d_q2) v(d_q3) v(d_q4) v(d_q5) v(d_q6) v(d_q7)
+ v(d_q8) v(d_q9) v(d_q10) v(d_q11) v(d_q12) v(d_q13) v(d_q14) v(d_q15)
tran 20p 151.01n 0 20p

* No start-state check here: at ss_cold the operating point holds no cell
* (doc/notes/access_ss_cold_start_state.md), while every row that the deck
* reads is written first. The pattern, power, standby and model macro
* decks check the same start-state file, names and levels.

* every node that the deck saves must be a vector: ngspice drops a missing
* one from save without a word
foreach node clk xcore.sae_i xcore.bl15 xcore.blb15 xcore.pre_b_i xcore.wlen_i
+ xcore.wden_i xcore.rwl xcore.rbl xcore.xcol0.xr0.q xcore.a_i0 xcore.a_i1 xcore.a_i2 xcore.a_i3 dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xcore.wl0 xcore.wl1 xcore.wl2 xcore.wl3 xcore.wl4 xcore.wl5 xcore.wl6
+ xcore.wl7 xcore.wl8 xcore.wl9 xcore.wl10 xcore.wl11 xcore.wl12 xcore.wl13
+ xcore.wl14 xcore.wl15 a_q0 a_q1 a_q2 a_q3 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6
+ d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
  let found = 0
  let found = length(v($node))
  if found eq 0
    echo "Error: access: no node $node in the netlist"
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

* capture: address and data flip-flops hold the values present at E0,
* although every input changes 50 to 200 ps after that edge
let capture_errors = 0
let k = 0
while k lt accesses
  let sample = first_e0 + k*period + 2n
  let row = row{$&k}
  let data = data{$&k}
  foreach b 0 1 2 3
    meas tran level find v(a_q$b) at=$&sample
    let bit = floor(row/2^$b) - 2*floor(row/2^($b + 1))
    let seen = level gt half
    if seen ne bit
      let capture_errors = capture_errors + 1
    end
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(d_q$c) at=$&sample
    let bit = floor(data/2^$c) - 2*floor(data/2^($c + 1))
    let seen = level gt half
    if seen ne bit
      let capture_errors = capture_errors + 1
    end
  end
  let k = k + 1
end

* dout held through the write after read 8, checked 50 ps before read 10's sae
let hold_errors = 0
let start = first_e0 + 10*period
meas tran fire10 when v(xcore.sae_i)=$&half rise=1 td=$&start
let sample = fire10 - 50p
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level find v(dout$c) at=$&sample
  let bit = floor(word8/2^$c) - 2*floor(word8/2^($c + 1))
  let seen = level gt half
  if seen ne bit
    let hold_errors = hold_errors + 1
  end
end

* access time, clk pin 50 % to the last dout bit, reads that move every bit
let t_access = 0
foreach n 6 7 8 10
  let start = first_e0 + $n*period - 0.5n
  meas tran edge when v(clk)=$&half rise=1 td=$&start
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran arrival when v(dout$c)=$&half cross=1 td=$&edge
    let delay = arrival - edge
    let t_access = delay gt t_access ? delay : t_access
  end
end
let t_access_ns = t_access*1e9

* bitline split at sae 50 % on the reads of row 15
let split = supply
foreach n 8 10
  let start = first_e0 + $n*period
  meas tran fire when v(xcore.sae_i)=$&half rise=1 td=$&start
  meas tran bl find v(xcore.bl15) at=$&fire
  meas tran blb find v(xcore.blb15) at=$&fire
  let this = abs(bl - blb)
  let split = this lt split ? this : split
end
let bl_split_mv = split*1000

* unselected wordlines: the second highest at each instant
let top = v(xcore.wl0)*0
let second = top
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line = v(xcore.wl$r)
  let low = (top + line - abs(top - line))/2
  let top = (top + line + abs(top - line))/2
  let second = (second + low + abs(second - low))/2
end
let from = first_e0 - 1n
meas tran glitch max second from=$&from
let wl_glitch_mv = glitch*1000

* read timing of row 15 at column 15: wordline 50 % to sae 50 %, and to a
* 100 mV split; the margin is the smaller difference of the two reads
let window = 1
let develop = 0
let margin = 1
let parting = abs(v(xcore.bl15) - v(xcore.blb15))
foreach n 8 10
  let start = first_e0 + $n*period
  meas tran opening when v(xcore.wl15)=$&half rise=1 td=$&start
  meas tran firing when v(xcore.sae_i)=$&half rise=1 td=$&start
  meas tran parted when parting=0.1 rise=1 td=$&start
  let this = firing - opening
  let window = this lt window ? this : window
  let this = parted - opening
  let develop = this gt develop ? this : develop
  let this = firing - parted
  let margin = this lt margin ? this : margin
end
let t_window_ns = window*1e9
let t_develop_ns = develop*1e9
let read_margin_ns = margin*1e9

* every access but the short-high read: the row's wordline 50 % fall to
* precharge on (pre_b_i 50 % fall)
let gap = 1
let k = 0
while k lt accesses
  let word = word{$&k}
  if word ne -2
    let row = row{$&k}
    let start = first_e0 + k*period
    meas tran closed when v(xcore.wl$&row)=$&half fall=1 td=$&start
    meas tran opened when v(xcore.pre_b_i)=$&half fall=1 td=$&start
    let this = opened - closed
    let gap = this lt gap ? this : gap
  end
  let k = k + 1
end
let t_wl_pre_ns = gap*1e9

* writes: the written row's wordline 50 % fall to wden_i 50 % fall
let lead = 1
let k = 0
while k lt accesses
  let word = word{$&k}
  if word eq -1
    let row = row{$&k}
    let start = first_e0 + k*period
    meas tran closed when v(xcore.wl$&row)=$&half fall=1 td=$&start
    meas tran released when v(xcore.wden_i)=$&half fall=1 td=$&start
    let this = released - closed
    let lead = this lt lead ? this : lead
  end
  let k = k + 1
end
let t_wl_wden_ns = lead*1e9

* wlen_i 50 % rise after the last address buffer output that moves
let lead = 1
let k = 1
while k lt accesses
  let start = first_e0 + k*period
  let prior = k - 1
  let new = row{$&k}
  let old = row{$&prior}
  let last = 0
  foreach b 0 1 2 3
    let moved = (floor(new/2^$b) - 2*floor(new/2^($b + 1))) ne (floor(old/2^$b) - 2*floor(old/2^($b + 1)))
    if moved
      meas tran crossed when v(xcore.a_i$b)=$&half cross=1 td=$&start
      let last = crossed gt last ? crossed : last
    end
  end
  if last gt 0
    meas tran enabled when v(xcore.wlen_i)=$&half rise=1 td=$&start
    let this = enabled - last
    let lead = this lt lead ? this : lead
  end
  let k = k + 1
end
let t_wlen_lead_ns = lead*1e9

* read path of row 15 at column 15: clk 50 % to wordline 50 %, the replica
* wordline's lead on it (positive: the replica rises first), wordline to sae
let to_wl = 0
let rwl_lead = -1
let to_sae = 0
foreach n 8 10 12
  let start = first_e0 + $n*period - 0.5n
  meas tran edge when v(clk)=$&half rise=1 td=$&start
  meas tran opening when v(xcore.wl15)=$&half rise=1 td=$&edge
  meas tran replica when v(xcore.rwl)=$&half rise=1 td=$&edge
  meas tran firing when v(xcore.sae_i)=$&half rise=1 td=$&edge
  let this = opening - edge
  let to_wl = this gt to_wl ? this : to_wl
  let this = opening - replica
  let rwl_lead = this gt rwl_lead ? this : rwl_lead
  let this = firing - opening
  let to_sae = this gt to_sae ? this : to_sae
end
let t_clk_wl_ns = to_wl*1e9
let t_rwl_lead_ns = rwl_lead*1e9
let t_wl_sae_ns = to_sae*1e9

* shortest high phase: every read's clk 50 % to sae 50 %, and clk 50 % to
* the flip of the written cell of column 0 in row 0 (access 4, 0 to 1);
* shortest low phase: the falling clk 50 % to the later of the
* bitlines of column 15 and the replica back at 90 % and sae at 10 %
let high_min = 0
let low_min = 0
let top90 = 0.9*supply
let bottom10 = 0.1*supply
* the lowest of column 15's bitlines and the replica bitline: one of them
* is low at every falling edge, the read or written line
let lowest = (v(xcore.bl15) + v(xcore.blb15) - abs(v(xcore.bl15) - v(xcore.blb15)))/2
let lowest = (lowest + v(xcore.rbl) - abs(lowest - v(xcore.rbl)))/2
let k = 0
while k lt accesses
  let word = word{$&k}
  let start = first_e0 + k*period - 0.5n
  meas tran edge when v(clk)=$&half rise=1 td=$&start
  if word ge 0
    meas tran firing when v(xcore.sae_i)=$&half rise=1 td=$&edge
    let this = firing - edge
    let high_min = this gt high_min ? this : high_min
  end
  if word ne -2
    meas tran fall_edge when v(clk)=$&half fall=1 td=$&edge
    meas tran back when lowest=$&top90 rise=1 td=$&fall_edge
    let last = back
    if word ge 0
      meas tran sae_low when v(xcore.sae_i)=$&bottom10 fall=1 td=$&fall_edge
      let last = sae_low gt last ? sae_low : last
    end
    let this = last - fall_edge
    let low_min = this gt low_min ? this : low_min
  end
  let k = k + 1
end
foreach n 4
  let start = first_e0 + $n*period - 0.5n
  meas tran edge when v(clk)=$&half rise=1 td=$&start
  meas tran flipped when v(xcore.xcol0.xr0.q)=$&half cross=1 td=$&edge
  let this = flipped - edge
  let high_min = this gt high_min ? this : high_min
end
let t_high_min_ns = high_min*1e9
let t_low_min_ns = low_min*1e9

* short-high read (access 11): the highest wordline, replica wordline
* included, at access 12's rising edge, and wlen there
let sample = first_e0 + 12*period
meas tran open_any find top at=$&sample
meas tran open_rwl find v(xcore.rwl) at=$&sample
meas tran open_wlen find v(xcore.wlen_i) at=$&sample
let open_level = open_any gt open_rwl ? open_any : open_rwl
let open_level = open_wlen gt open_level ? open_wlen : open_level
let short_open_mv = open_level*1000

print t_access_ns bl_split_mv wl_glitch_mv read_errors hold_errors capture_errors
print t_window_ns t_develop_ns read_margin_ns t_wl_pre_ns t_wl_wden_ns t_wlen_lead_ns
print t_clk_wl_ns t_rwl_lead_ns t_wl_sae_ns t_high_min_ns t_low_min_ns short_open_mv

* waveforms for the datasheet's read plot, left in the run folder
wrdata read_wave.txt v(clk) v(xcore.wl15) v(xcore.sae_i) v(xcore.bl15) v(xcore.blb15) v(dout0)

* run statistics for the bench time table
rusage all
.endc
.end
