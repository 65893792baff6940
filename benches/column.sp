holsram16 column bench: far cell read after the opposite value, replica-timed sae
* ============================================================================
* column.sp: one column with the core's sequencing, replica and decoder
* ============================================================================
* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it; every printed figure stays within the
* bounds of the step comparisons (doc/notes/step_settings.md)
.option klu bypass=1
* holsram16_column, the replica and their cells come from the sign-off cell
* list; the other blocks are included too, for a configuration that lists
* the column alone
.include ../spice/holsram16_predec.sp
.include ../spice/holsram16_wldrv.sp
.include ../spice/holsram16_seq.sp
.include ../spice/holsram16_replica.sp

* ---------------------------------------------------------------- supplies
Vvdd   VDD 0 {vdd}
Vvss   VSS 0 0
.csparam half = {vdd/2}
.csparam supply = {vdd}
* split at which the small-split reads fire sae (make sense-min-split moves it)
.param split_target = 0.1
.csparam target = {split_target}
.csparam mismatch = {MC_MM_SWITCH}

* ---------------------------------------------------------------- schedule
* One access a clock cycle, rising edges at 2 ns + 10 ns k.
*  access  0  1  2  3  4  5  6  7  8  9  10 11 12 13 14 15 16 17 18
*  op      W0 W1 R  R  R  W1 W0 R  R  R  R  W0 R  W1 R  W0 R  W1 R
*  row     15 0  15 0  15 15 0  15 15 0  15 15 15 15 15 15 15 15 15
*  DOUT    -  -  0  1  0  0  0  1  1  0  1  1  0  0  1  1  0  0  1
* Writes 5 and 11 pull the line of the opposite value low while DOUT holds.
* Reads 14, 16 and 18 fire sae at a small split (see the analysis below).

* start state: every cell and the dout latch at 0
* The operating point leaves the cells metastable, or at random under
* mismatch, and no write driver wins against 16 cells at once.
.nodeset v(xdut.xcol_xr0_q)=0  v(xdut.xcol_xr1_q)=0  v(xdut.xcol_xr2_q)=0  v(xdut.xcol_xr3_q)=0
.nodeset v(xdut.xcol_xr4_q)=0  v(xdut.xcol_xr5_q)=0  v(xdut.xcol_xr6_q)=0  v(xdut.xcol_xr7_q)=0
.nodeset v(xdut.xcol_xr8_q)=0  v(xdut.xcol_xr9_q)=0  v(xdut.xcol_xr10_q)=0 v(xdut.xcol_xr11_q)=0
.nodeset v(xdut.xcol_xr12_q)=0 v(xdut.xcol_xr13_q)=0 v(xdut.xcol_xr14_q)=0 v(xdut.xcol_xr15_q)=0
.nodeset v(xdut.xcol_xsa_q)=0

* 100 MHz, high phase first
Vclk   clk_s     0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
Rclk   clk_s     clk      100
Vrst   rst_s     0 PWL(0 0 1n 0 1.1n {vdd})
Rrst   rst_s     rst_n    100

* flip-flop inputs, changed 6 ns after an edge for the next one
* act_p toggles on every access
Vact   act_src   0 PULSE({vdd} 0 8n 80p 80p 9.92n 20n)
Vwe    we_src    0 PWL(0 {vdd}
+ 18n {vdd} 18.08n 0  48n 0 48.08n {vdd}  68n {vdd} 68.08n 0  108n 0 108.08n {vdd}
+ 118n {vdd} 118.08n 0  128n 0 128.08n {vdd}  138n {vdd} 138.08n 0  148n 0 148.08n {vdd}
+ 158n {vdd} 158.08n 0  168n 0 168.08n {vdd}  178n {vdd} 178.08n 0)
* address, one level on all four bits (row 15 or row 0)
Vaddr  addr_src  0 PWL(0 {vdd}
+ 8n {vdd} 8.08n 0  18n 0 18.08n {vdd}  28n {vdd} 28.08n 0  38n 0 38.08n {vdd}
+ 58n {vdd} 58.08n 0  68n 0 68.08n {vdd}  88n {vdd} 88.08n 0  98n 0 98.08n {vdd})
Vdin   din_src   0 PWL(0 0
+ 8n 0 8.08n {vdd}  58n {vdd} 58.08n 0  128n 0 128.08n {vdd}  148n {vdd} 148.08n 0
+ 168n 0 168.08n {vdd})

* ---------------------------------------------------------------- controller
* ACT high from the rising edge's flip-flop to the falling edge's
Xfactp clk   act_src  rst_n VSS VSS VDD VDD act_p sky130_fd_sc_hd__dfrtp_1
Xfactn clk   act_p    rst_n VSS VSS VDD VDD act_n sky130_fd_sc_hd__dfrtn_1
Xact   act_p act_n    VSS VSS VDD VDD ACT         sky130_fd_sc_hd__xor2_1
Xfwr   clk   we_src   rst_n VSS VSS VDD VDD WR    sky130_fd_sc_hd__dfrtp_1
Xfa0   clk   addr_src rst_n VSS VSS VDD VDD a_q0  sky130_fd_sc_hd__dfrtp_1
Xfa1   clk   addr_src rst_n VSS VSS VDD VDD a_q1  sky130_fd_sc_hd__dfrtp_1
Xfa2   clk   addr_src rst_n VSS VSS VDD VDD a_q2  sky130_fd_sc_hd__dfrtp_1
Xfa3   clk   addr_src rst_n VSS VSS VDD VDD a_q3  sky130_fd_sc_hd__dfrtp_1
Xfd    clk   din_src  rst_n VSS VSS VDD VDD d_q   sky130_fd_sc_hd__dfrtp_1

* ---------------------------------------------------------------- core paths
* as in holsram16_core: address and data buffers, sequencing, decoder
Xa0    a_q0 VSS VSS VDD VDD a0 sky130_fd_sc_hd__buf_2
Xa1    a_q1 VSS VSS VDD VDD a1 sky130_fd_sc_hd__buf_2
Xa2    a_q2 VSS VSS VDD VDD a2 sky130_fd_sc_hd__buf_2
Xa3    a_q3 VSS VSS VDD VDD a3 sky130_fd_sc_hd__buf_2
Xd     d_q  VSS VSS VDD VDD D  sky130_fd_sc_hd__buf_2
Xdb    D    VSS VSS VDD VDD DB sky130_fd_sc_hd__inv_2

Xseq   clk ACT WR SAE RWL wlen_i PRE_B WDEN WR_I VDD VSS holsram16_seq

Xpre_low  a0 a1 wlen_i pl0 pl1 pl2 pl3 VDD VSS holsram16_predec
Xpre_high a2 a3 wlen_i ph0 ph1 ph2 ph3 VDD VSS holsram16_predec
Xwl0   pl0 ph0 WL0  VDD VSS holsram16_wldrv
Xwl1   pl1 ph0 WL1  VDD VSS holsram16_wldrv
Xwl2   pl2 ph0 WL2  VDD VSS holsram16_wldrv
Xwl3   pl3 ph0 WL3  VDD VSS holsram16_wldrv
Xwl4   pl0 ph1 WL4  VDD VSS holsram16_wldrv
Xwl5   pl1 ph1 WL5  VDD VSS holsram16_wldrv
Xwl6   pl2 ph1 WL6  VDD VSS holsram16_wldrv
Xwl7   pl3 ph1 WL7  VDD VSS holsram16_wldrv
Xwl8   pl0 ph2 WL8  VDD VSS holsram16_wldrv
Xwl9   pl1 ph2 WL9  VDD VSS holsram16_wldrv
Xwl10  pl2 ph2 WL10 VDD VSS holsram16_wldrv
Xwl11  pl3 ph2 WL11 VDD VSS holsram16_wldrv
Xwl12  pl0 ph3 WL12 VDD VSS holsram16_wldrv
Xwl13  pl1 ph3 WL13 VDD VSS holsram16_wldrv
Xwl14  pl2 ph3 WL14 VDD VSS holsram16_wldrv
Xwl15  pl3 ph3 WL15 VDD VSS holsram16_wldrv

* ---------------------------------------------------------------- column and replica
Xdut WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B D DB WDEN SAE DOUT BL BLB VDD VSS holsram16_column
Xrep RWL PRE_B WR_I SAE RBL VDD VSS holsram16_replica

* ---------------------------------------------------------------- the other 15 columns
* Rows 0 and 15, the rows read: each cell's two access gates, one on a node
* held at 0 by its pull-down, the other on a node at 1, bitlines
* precharged. Sizes as in holsram16_half, the 15 cells of each kind as one
* device of the same width: 0.42 um fingers fail ngspice's model check.
XMon0   VDD WL0  q0  VSS sky130_fd_pr__nfet_01v8 W=6.3  L=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
XMpd0   q0  VDD  VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=2 ad=3.654 as=3.654 pd=25.78 ps=25.78
XMoff0  VDD WL0  VDD VSS sky130_fd_pr__nfet_01v8 W=6.3  L=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
XMon15  VDD WL15 q15 VSS sky130_fd_pr__nfet_01v8 W=6.3  L=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
XMpd15  q15 VDD  VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=2 ad=3.654 as=3.654 pd=25.78 ps=25.78
XMoff15 VDD WL15 VDD VSS sky130_fd_pr__nfet_01v8 W=6.3  L=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
* SAE pins of 15 sense amplifiers: the local buffer's inverter and NAND input
XMsbp   VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=6.3  L=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
XMsbn   VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=2 ad=3.654 as=3.654 pd=25.78 ps=25.78
XMsfp   VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=12.6 L=0.15 nf=2 ad=3.654 as=3.654 pd=25.78 ps=25.78
XMsfn   VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=18.9 L=0.15 nf=3 ad=5.481 as=5.481 pd=38.38 ps=38.38
* PRE_B pins of 15 precharges and WDEN pins of 15 write drivers
XMpp    VDD PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=30.0 L=0.15 nf=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMpe    VDD PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=7.5  L=0.15 nf=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMwe    VSS WDEN  VSS VSS sky130_fd_pr__nfet_01v8 W=60.0 L=0.15 nf=10 ad=17.4 as=17.4 pd=120.58 ps=120.58

* wire of the other 15 columns: 1.7 fF a column on each wordline as
* extracted from the drawn one, 2.7 fF a column on SAE, PRE_B and WDEN;
* the replica wordline runs over 16 columns, and the replica bitline takes
* the schematic columns' 8.7 fF. The drawn column's own wire comes from its
* extraction. wire scales them in the crossing runs.
.param wire = 1
Csae   SAE   VSS  {wire*40.5e-15}
Cpre   PRE_B VSS  {wire*40.5e-15}
Cwden  WDEN  VSS  {wire*40.5e-15}
Crwl   RWL   VSS  {wire*27.2e-15}
Crbl   RBL   VSS  {wire*8.7e-15}
Cwl0   WL0   VSS  {wire*25.5e-15}
Cwl1   WL1   VSS  {wire*25.5e-15}
Cwl2   WL2   VSS  {wire*25.5e-15}
Cwl3   WL3   VSS  {wire*25.5e-15}
Cwl4   WL4   VSS  {wire*25.5e-15}
Cwl5   WL5   VSS  {wire*25.5e-15}
Cwl6   WL6   VSS  {wire*25.5e-15}
Cwl7   WL7   VSS  {wire*25.5e-15}
Cwl8   WL8   VSS  {wire*25.5e-15}
Cwl9   WL9   VSS  {wire*25.5e-15}
Cwl10  WL10  VSS  {wire*25.5e-15}
Cwl11  WL11  VSS  {wire*25.5e-15}
Cwl12  WL12  VSS  {wire*25.5e-15}
Cwl13  WL13  VSS  {wire*25.5e-15}
Cwl14  WL14  VSS  {wire*25.5e-15}
Cwl15  WL15  VSS  {wire*25.5e-15}

* output load: kit flip-flop input and wire
Xload  VSS DOUT VSS VSS VDD VDD qload sky130_fd_sc_hd__dfxtp_1
Cdout  DOUT  VSS  10f

* ---------------------------------------------------------------- small-split aim
* In reads 14, 16 and 18 a kit flip-flop turns on an NMOS that pulls the
* replica bitline down, so that the trip gate, the sae driver and the local
* buffers fire sae early with their own edges. The analysis sets each clock
* edge; the flip-flop is cleared 4.5 ns after the access edge, before
* precharge. Its drain adds about 0.5 fF to RBL in every read.
Vaim14 aim_a     0     PULSE(0 0 1u 50p 50p 1n 1u)
Vaim16 aim_b     aim_a PULSE(0 0 1u 50p 50p 1n 1u)
Vaim18 aim_s     aim_b PULSE(0 0 1u 50p 50p 1n 1u)
Raim   aim_s     aim_clk  100
Vaimr  aimr_s    0 PWL(0 0 1n 0 1.1n {vdd}
+ 146.5n {vdd} 146.58n 0 146.9n 0 146.98n {vdd}  166.5n {vdd} 166.58n 0 166.9n 0 166.98n {vdd}
+ 186.5n {vdd} 186.58n 0 186.9n 0 186.98n {vdd})
Raimr  aimr_s    aim_rst  100
Xfaim  aim_clk VDD aim_rst VSS VSS VDD VDD aim_q sky130_fd_sc_hd__dfrtp_1
XMaim  RBL aim_q VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- analysis
.control
save v(clk) v(dout) v(bl) v(blb) v(sae) v(wl0) v(wl15) v(rwl) v(rbl) v(act_p) v(aim_clk) v(xrep.trip) v(xdut.xcol_xsa_q)

* Reads 14, 16 and 18 aim sae at the split target. The split reaches a
* given size at the same time after the edge in every read of the same
* row and value that starts on the same edge of act_p (ACT rises through
* the other input of its XOR on odd accesses, about 50 ps later at
* ss_cold), so reads 8 (a 1) and 12 (a 0) give the times. Read 14 is a
* first aim, from the delay of the trip gate and driver and the
* flip-flop's clock-to-output in read 12; it measures the delay from the
* aim edge to sae 50 %, with which reads 16 and 18 are aimed.
stop when time > 141.5n
tran 20p 189n 0 20p

* The dout latch's nodeset stands alone on its line, where a name that
* the netlist lacks only warns; reading the saved node errors instead.
let latch_start = v(xdut.xcol_xsa_q)[0]

* the split, taken again after each resume
let parting = abs(v(bl) - v(blb))
meas tran parted8  when parting=$&target rise=1 td=82n
meas tran parted12 when parting=$&target rise=1 td=122n
meas tran inverted12 when v(xrep.trip)=$&half rise=1 td=122n
meas tran fired12  when v(sae)=$&half rise=1 td=122n
meas tran edge12   when v(clk)=$&half rise=1 td=121.5n
meas tran toggled12 when v(act_p)=$&half cross=1 td=$&edge12
let lead1 = parted8 - 82n
let lead0 = parted12 - 122n
let aim_delay = fired12 - inverted12 + toggled12 - edge12 + 60p
let aim14 = 142n + lead1 - aim_delay - 25p
if aim14 lt 142n
  echo "column bench: read 14 cannot be aimed before its edge"
  quit 1
end
alter @vaim14[pulse] = [ 0 $&supply $&aim14 50p 50p 1n 1u ]
delete all
stop when time > 151.5n
resume

let parting = abs(v(bl) - v(blb))
meas tran aimed14 when v(aim_clk)=$&half rise=1 td=141.5n
meas tran fired14 when v(sae)=$&half rise=1 td=142n
let aim_delay = fired14 - aimed14
let aim16 = 162n + lead0 - aim_delay - 25p
let aim18 = 182n + lead1 - aim_delay - 25p
if aim16 lt 162n
  echo "column bench: read 16 cannot be aimed before its edge"
  quit 1
end
alter @vaim16[pulse] = [ 0 $&supply $&aim16 50p 50p 1n 1u ]
alter @vaim18[pulse] = [ 0 $&supply $&aim18 50p 50p 1n 1u ]
delete all
resume
let parting = abs(v(bl) - v(blb))

* ---------------------------------------------------------------- present reads
* reads: access, row and DOUT expected
compose reads    values 2  3 4  7  8  9 10 12
compose rows     values 15 0 15 15 15 0 15 15
compose expected values 0  1 0  1  1  0 1  0

let read_errors = 0
let split = supply
let split_far = supply
let split_300ps = supply
let develop = 0
let wl_sae = 0
let t_sense = 0
let clk_dout = 0
let before = 0
let i = 0
while i lt 8
  let k = reads[i]
  let row = rows[i]
  let bit = expected[i]
  let start = 2n + k*10n

  * DOUT at the end of the cycle
  let sample = start + 9.9n
  meas tran level find v(dout) at=$&sample
  let seen = level gt half
  if seen ne bit
    let read_errors = read_errors + 1
  end

  * wordline 50 %, sae 50 %, and the split at each
  meas tran edge when v(clk)=$&half rise=1 td=$&start
  meas tran opening when v(wl$&row)=$&half rise=1 td=$&start
  meas tran firing when v(sae)=$&half rise=1 td=$&start
  meas tran parted when parting=0.1 rise=1 td=$&start
  let late = opening + 0.3n
  meas tran early find parting at=$&late
  meas tran fired find parting at=$&firing
  let this = parted - opening
  let develop = this gt develop ? this : develop
  let split = fired lt split ? fired : split
  if row eq 15
    let this = firing - opening
    let wl_sae = this gt wl_sae ? this : wl_sae
    let split_far = fired lt split_far ? fired : split_far
  end
  let split_300ps = early lt split_300ps ? early : split_300ps

  * sae 50 % to DOUT 50 %, and clk 50 % to DOUT 50 %, where DOUT moves
  if bit ne before
    meas tran settled when v(dout)=$&half cross=1 td=$&firing
    let this = settled - firing
    let t_sense = this gt t_sense ? this : t_sense
    let this = settled - edge
    let clk_dout = this gt clk_dout ? this : clk_dout
  end
  let before = bit
  let i = i + 1
end
let bl_split_mv = split*1000
let split_at_sae_mv = split_far*1000
let split_300ps_mv = split_300ps*1000
let t_develop_ns = develop*1e9
let t_wl_sae_ns = wl_sae*1e9
let t_sense_ns = t_sense*1e9
let t_clk_dout_ns = clk_dout*1e9

* replica: RBL where the trip inverter crosses 50 %, read 12
meas tran trip_level find v(rbl) at=$&inverted12
let trip_v = trip_level

* DOUT through the writes of the opposite value, to the next sae
meas tran fired7 when v(sae)=$&half rise=1 td=72n
let hold_end = fired7 - 0.1n
meas tran held5 max v(dout) from=52n to=$&hold_end
let hold_end = fired12 - 0.1n
meas tran held11 min v(dout) from=112n to=$&hold_end
let hold_errors = (held5 gt half) + (held11 lt half)

* no sae in a write
compose writes values 0 1 5 6 11 13 15 17
let write_sae_errors = 0
let i = 0
while i lt 8
  let from = 2n + writes[i]*10n
  let to = from + 9.5n
  meas tran peak max v(sae) from=$&from to=$&to
  if peak gt half
    let write_sae_errors = write_sae_errors + 1
  end
  let i = i + 1
end

* ---------------------------------------------------------------- small-split reads
* read 14 is the first aim; reads 16 (a 0 after 1) and 18 (a 1 after 0)
* are held to the target at the nominal sample
compose small     values 14 16 18
compose small_bit values 1  0  1
let small_split_errors = 0
let aim_first_mv = 0
let small_split = 0
let miss = 0
let i = 0
while i lt 3
  let k = small[i]
  let bit = small_bit[i]
  let start = 2n + k*10n
  meas tran firing when v(sae)=$&half rise=1 td=$&start
  meas tran fired find parting at=$&firing
  let sample = start + 6.5n
  meas tran level find v(dout) at=$&sample
  let seen = level gt half
  if seen ne bit
    let small_split_errors = small_split_errors + 1
  end
  let this = abs(fired - target)
  if i gt 0
    if this ge miss
      let miss = this
      let small_split = fired
    end
  else
    let aim_first_mv = fired*1000
  end
  let i = i + 1
end
let small_split_mv = small_split*1000
let small_split_miss_mv = miss*1000
* Under mismatch the landing is printed, not held: the amplifier must read
* whatever split the sample gives.
if mismatch eq 0
  if miss gt 0.01
    echo "column bench: the small-split reads landed more than 10 mV from the target"
  end
end

print read_errors hold_errors write_sae_errors bl_split_mv split_at_sae_mv split_300ps_mv
print t_develop_ns t_wl_sae_ns t_sense_ns t_clk_dout_ns trip_v
print small_split_errors small_split_mv small_split_miss_mv aim_first_mv

* run statistics for the bench time table
rusage all
.endc
.end
