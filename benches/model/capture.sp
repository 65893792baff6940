holsram16 model bench: setup and hold of the controller's inputs
* ============================================================================
* capture.sp: setup and hold at the controller's pins
* ============================================================================
.include header.spice
.include cells.spice
.include ../../build/spice/holsram16_ctrl_gates.sp

.csparam half = {vdd/2}
.csparam supply = {vdd}

* ---------------------------------------------------------------- supplies
Vvdd   VDD 0 {vdd}
Vvss   VSS 0 0

* ---------------------------------------------------------------- probes
* circuit temperature as a voltage, 1 V a degree
Btemp  temp_probe 0 V=temper
Rtemp  temp_probe 0 1meg

* ---------------------------------------------------------------- schedule
* Bench clock with an 8 ns period, high phase first, rising at 4 ns + 8 ns
* k, through the source's impedance. rst_n is released before the first
* edge, which sets ready and starts nothing; three accesses follow, E0 at
* 12, 20 and 28 ns: A a write, B a read, C none (ce low). The inputs move
* at the hold offset after A's edge and at the setup offset before B's and
* C's, which the search below sets through each source's PWL. The period
* leaves room for ce's setup, about 3 ns at ss through its enable fan-out.
Vclk   clk_s  VSS PULSE(0 {vdd} 4n 50p 50p 3.95n 8n)
Rclk   clk_s  clk 100
Vrst   rst_s  VSS PWL(0 0 1.5n 0 1.6n {vdd})
Rrst   rst_s  rst_n 100

* inputs: p toggles, n is its complement, ce apart
Vp     p_s    VSS PWL(0 0 1n 0)
Vn     n_s    VSS PWL(0 0 1n 0)
Vce    ce_s   VSS PWL(0 0 1n 0)
Rce    ce_s   ce     100
Rwe    p_s    we     100
Raddr0 p_s    addr0  100
Raddr1 n_s    addr1  100
Raddr2 p_s    addr2  100
Raddr3 n_s    addr3  100
Rdin0  p_s    din0   100
Rdin1  n_s    din1   100
Rdin2  p_s    din2   100
Rdin3  n_s    din3   100
Rdin4  p_s    din4   100
Rdin5  n_s    din5   100
Rdin6  p_s    din6   100
Rdin7  n_s    din7   100
Rdin8  p_s    din8   100
Rdin9  n_s    din9   100
Rdin10 p_s    din10  100
Rdin11 n_s    din11  100
Rdin12 p_s    din12  100
Rdin13 n_s    din13  100
Rdin14 p_s    din14  100
Rdin15 n_s    din15  100

* ---------------------------------------------------------------- controller
Xctrl clk rst_n ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ act wr a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ ready VDD VSS holsram16_ctrl_gates

* ---------------------------------------------------------------- loads
* Input pins of the core's first stage on each output, a buf_2 (1.73 fF in
* the kit's Liberty at tt_025C_1v80, rounded up): act into the dummy
* decode path, wr into the write enable, a_q and d_q into the address and
* data buffers. The cells themselves doubled the run time.
Clact  act    VSS 2f
Clwr   wr     VSS 2f
Cla0   a_q0   VSS 2f
Cla1   a_q1   VSS 2f
Cla2   a_q2   VSS 2f
Cla3   a_q3   VSS 2f
Cld0   d_q0   VSS 2f
Cld1   d_q1   VSS 2f
Cld2   d_q2   VSS 2f
Cld3   d_q3   VSS 2f
Cld4   d_q4   VSS 2f
Cld5   d_q5   VSS 2f
Cld6   d_q6   VSS 2f
Cld7   d_q7   VSS 2f
Cld8   d_q8   VSS 2f
Cld9   d_q9   VSS 2f
Cld10  d_q10  VSS 2f
Cld11  d_q11  VSS 2f
Cld12  d_q12  VSS 2f
Cld13  d_q13  VSS 2f
Cld14  d_q14  VSS 2f
Cld15  d_q15  VSS 2f

* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it; every printed figure stays within the
* bounds of the step comparisons (doc/notes/step_settings.md)
.option klu bypass=1
.control
set num_threads=1
save v(clk) v(temp_probe) v(vdd) v(act) v(wr) v(ready)
+ v(a_q0) v(a_q1) v(a_q2) v(a_q3) v(d_q0) v(d_q1) v(d_q2) v(d_q3) v(d_q4) v(d_q5)
+ v(d_q6) v(d_q7) v(d_q8) v(d_q9) v(d_q10) v(d_q11) v(d_q12) v(d_q13) v(d_q14) v(d_q15)

* search: offsets from clk 50 %, which the 50 ps edge puts 25 ps after
* each E0; inputs move in 100 ps, their 50 % point at the offset. Seven
* halvings: 35 ps on setup, 12 ps on hold.
let steps = 7
let setup_widest = 4.5n
let setup_earliest = 0
let hold_widest = 0.5n
let hold_earliest = -1n
let step = 50p
* slots: A's rising and falling edges, B's, C's rising edge
compose edges values 12n 16n 20n 24n 28n
compose falling_edge values 0 1 0 1 0

* Both searches share each run, to halve its count. Access A (E0 at 12 ns)
* tests hold: p, n and ce hold the values that A captures and leave them
* at E0 + hold. p returns at 14.5 ns, inside A, where no edge takes it.
* Access B (20 ns) tests setup: p, n and ce reach the values that B
* captures at E0 - setup, and ce falls at 28 ns - setup, so that no access
* starts at C. A's outcome leaves B alone: ready is high from 4 ns on,
* and every output that B sets is judged by its level where it stands
* there already. The first run, at the widest offsets, gives each moving
* output's reference delay. Each search keeps its passing end, so a figure
* is the least offset that passed, and a search with no failing trial has
* no bracket and stops the run.
let setup_good = setup_widest
let setup_bad = setup_earliest
let hold_good = hold_widest
let hold_bad = hold_earliest
let setup_failures = 0
let hold_failures = 0
let trial = -1
while trial lt steps
  let setup = trial lt 0 ? setup_widest : (setup_good + setup_bad)/2
  let hold = trial lt 0 ? hold_widest : (hold_good + hold_bad)/2
  let ta = 12.025n + hold - 50p
  let tm = 14.5n
  let tb = 20.025n - setup - 50p
  let tc = 28.025n - setup - 50p
  let ta2 = ta + 100p
  let tm2 = tm + 100p
  let tb2 = tb + 100p
  let tc2 = tc + 100p
  alter @vp[pwl] = [ 0 $&supply $&ta $&supply $&ta2 0 $&tm 0 $&tm2 $&supply $&tb $&supply $&tb2 0 ]
  alter @vn[pwl] = [ 0 0 $&ta 0 $&ta2 $&supply $&tm $&supply $&tm2 0 $&tb 0 $&tb2 $&supply ]
  alter @vce[pwl] = [ 0 $&supply $&ta $&supply $&ta2 0 $&tb 0 $&tb2 $&supply $&tc $&supply $&tc2 0 ]
  tran $&step 30.6n 0 $&step

  * each slot: every output's level 2.3 ns after the edge, and each
  * moving output's delay from clk 50 % within 10 % of its reference;
  * slots 0 and 1 judge hold, slots 2 to 4 setup
  let hold_pass = 1
  let setup_pass = 1
  foreach slot 0 1 2 3 4
    let from = edges[$slot] - 0.2n
    if falling_edge[$slot] eq 1
      meas tran edge when v(clk)=$&half fall=1 td=$&from
    else
      meas tran edge when v(clk)=$&half rise=1 td=$&from
    end
    let sample = edge + 2.3n
    if $slot eq 0
      set rising = ( a_q0 a_q2 d_q0 d_q2 d_q4 d_q6 d_q8 d_q10 d_q12 d_q14 wr act )
      set falling = ( )
      set high = ( ready )
      set low = ( a_q1 a_q3 d_q1 d_q3 d_q5 d_q7 d_q9 d_q11 d_q13 d_q15 )
    end
    if $slot eq 1
      set rising = ( )
      set falling = ( act )
      set high = ( a_q0 a_q2 d_q0 d_q2 d_q4 d_q6 d_q8 d_q10 d_q12 d_q14 wr ready )
      set low = ( a_q1 a_q3 d_q1 d_q3 d_q5 d_q7 d_q9 d_q11 d_q13 d_q15 )
    end
    if $slot eq 2
      set rising = ( a_q1 a_q3 d_q1 d_q3 d_q5 d_q7 d_q9 d_q11 d_q13 d_q15 act )
      set falling = ( a_q0 a_q2 d_q0 d_q2 d_q4 d_q6 d_q8 d_q10 d_q12 d_q14 wr )
      set high = ( ready )
      set low = ( )
    end
    if $slot eq 3
      set rising = ( )
      set falling = ( act )
      set high = ( a_q1 a_q3 d_q1 d_q3 d_q5 d_q7 d_q9 d_q11 d_q13 d_q15 ready )
      set low = ( a_q0 a_q2 d_q0 d_q2 d_q4 d_q6 d_q8 d_q10 d_q12 d_q14 wr )
    end
    if $slot eq 4
      set rising = ( )
      set falling = ( )
      set high = ( a_q1 a_q3 d_q1 d_q3 d_q5 d_q7 d_q9 d_q11 d_q13 d_q15 ready )
      set low = ( a_q0 a_q2 d_q0 d_q2 d_q4 d_q6 d_q8 d_q10 d_q12 d_q14 wr act )
    end
  * An output that already stands at its new level before the edge
    * (a_q and d_q at B after A captured wrong) is judged by level alone.
    let pass = 1
    let before = edge - 0.1n
    foreach direction 1 0
      if $direction eq 1
        set names = ( $rising )
      else
        set names = ( $falling )
      end
      foreach name $names
        meas tran prior find v($name) at=$&before
        let moving = $direction eq 1 ? prior lt half : prior gt half
        let arrival = -1
        if moving
          meas tran arrival when v($name)=$&half cross=1 td=$&edge
        end
        let delay = arrival - edge
        if trial lt 0
          let reference_$name$slot = delay
        end
        if moving and (arrival lt 0 or delay gt 1.1*reference_$name$slot)
          let pass = 0
        end
      end
    end
    foreach name $rising $high
      meas tran level find v($name) at=$&sample
      if level lt half
        let pass = 0
      end
    end
    foreach name $falling $low
      meas tran level find v($name) at=$&sample
      if level gt half
        let pass = 0
      end
    end
    if $slot lt 2
      let hold_pass = hold_pass and pass
    else
      let setup_pass = setup_pass and pass
    end
  end
  echo "capture: trial $&trial hold $&hold pass $&hold_pass setup $&setup pass $&setup_pass"

  if trial lt 0
    if hold_pass eq 0 or setup_pass eq 0
      echo "capture: error: the widest offsets fail"
      quit 1
    end
  else
    if hold_pass eq 1
      let hold_good = hold
    else
      let hold_bad = hold
      let hold_failures = hold_failures + 1
    end
    if setup_pass eq 1
      let setup_good = setup
    else
      let setup_bad = setup
      let setup_failures = setup_failures + 1
    end
  end
  let trial = trial + 1
end
if hold_failures eq 0
  echo "capture: error: the hold search found no failing offset above $&hold_earliest s"
  quit 1
end
if setup_failures eq 0
  echo "capture: error: the setup search found no failing offset above $&setup_earliest s"
  quit 1
end
let setup_ns = setup_good*1e9
let hold_ns = hold_good*1e9

* grid point as simulated
meas tran grid_temp find v(temp_probe) at=1n
meas tran grid_vdd find v(vdd) at=1n
print setup_ns hold_ns grid_temp grid_vdd
rusage all
.endc
.end
