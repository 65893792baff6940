holsram16 column bench: far cell read after the opposite value, core read timing
* ============================================================================
* column.sp: one column with the core's wordline and sae paths
* ============================================================================
* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it; every printed figure stays within the
* bounds of the step comparisons (doc/notes/step_settings.md)
.option klu bypass=1
* holsram16_column and its cells come from the sign-off cell list; the
* decoder blocks are included too, for a configuration that lists the
* column alone
.include ../spice/holsram16_predec.sp
.include ../spice/holsram16_wldrv.sp

* ---------------------------------------------------------------- supplies
Vvdd   VDD 0 {vdd}
Vvss   VSS 0 0
.csparam half = {vdd/2}
.csparam supply = {vdd}

* ---------------------------------------------------------------- schedule
* One access every 10 ns from 2 ns: E0 +0, E1 +2.5, E2 +5, E3 +7.5 ns.
*  access  0   1   2   3   4   5   6   7   8   9   10  11  12
*  op      W0  W1  R   R   R   W1  W0  R   R   R   R   W0  R
*  row     15  0   15  0   15  15  0   15  15  0   15  15  15
*  DOUT    -   -   0   1   0   0   0   1   1   0   1   1   0
* Writes 5 and 11 pull the line of the opposite value low while DOUT holds.

* start state: every cell and the dout latch at 0
* The operating point leaves the cells metastable, or at random under
* mismatch, and no write driver wins against 16 cells at once.
.nodeset v(xdut.xcol.xr0.q)=0  v(xdut.xcol.xr1.q)=0  v(xdut.xcol.xr2.q)=0  v(xdut.xcol.xr3.q)=0
.nodeset v(xdut.xcol.xr4.q)=0  v(xdut.xcol.xr5.q)=0  v(xdut.xcol.xr6.q)=0  v(xdut.xcol.xr7.q)=0
.nodeset v(xdut.xcol.xr8.q)=0  v(xdut.xcol.xr9.q)=0  v(xdut.xcol.xr10.q)=0 v(xdut.xcol.xr11.q)=0
.nodeset v(xdut.xcol.xr12.q)=0 v(xdut.xcol.xr13.q)=0 v(xdut.xcol.xr14.q)=0 v(xdut.xcol.xr15.q)=0
.nodeset v(xdut.xcol.xsa.q)=0

* bench clock, 400 MHz, first edge at E0 of access 0, as in the access bench
Vclk   clk_s     0 PULSE(0 {vdd} 2n 50p 50p 1.2n 2.5n)
Rclk   clk_s     clk      100
Vrst   rst_s     0 PWL(0 0 1n 0 1.1n {vdd})
Rrst   rst_s     rst_n    100

* flip-flop inputs, 1.25 ns ahead of the edge that takes them
* wlen: E0 to E1 on a read, E0 to E2 on a write
Vwlen  wlen_src  0 PWL(0 0
+ 0.75n 0 0.83n {vdd} 5.75n {vdd} 5.83n 0         10.75n 0 10.83n {vdd} 15.75n {vdd} 15.83n 0
+ 20.75n 0 20.83n {vdd} 23.25n {vdd} 23.33n 0     30.75n 0 30.83n {vdd} 33.25n {vdd} 33.33n 0
+ 40.75n 0 40.83n {vdd} 43.25n {vdd} 43.33n 0     50.75n 0 50.83n {vdd} 55.75n {vdd} 55.83n 0
+ 60.75n 0 60.83n {vdd} 65.75n {vdd} 65.83n 0     70.75n 0 70.83n {vdd} 73.25n {vdd} 73.33n 0
+ 80.75n 0 80.83n {vdd} 83.25n {vdd} 83.33n 0     90.75n 0 90.83n {vdd} 93.25n {vdd} 93.33n 0
+ 100.75n 0 100.83n {vdd} 103.25n {vdd} 103.33n 0 110.75n 0 110.83n {vdd} 115.75n {vdd} 115.83n 0
+ 120.75n 0 120.83n {vdd} 123.25n {vdd} 123.33n 0)
* sae: E1 to E3 of each read
Vsae   sae_src   0 PWL(0 0
+ 23.25n 0 23.33n {vdd} 28.25n {vdd} 28.33n 0     33.25n 0 33.33n {vdd} 38.25n {vdd} 38.33n 0
+ 43.25n 0 43.33n {vdd} 48.25n {vdd} 48.33n 0     73.25n 0 73.33n {vdd} 78.25n {vdd} 78.33n 0
+ 83.25n 0 83.33n {vdd} 88.25n {vdd} 88.33n 0     93.25n 0 93.33n {vdd} 98.25n {vdd} 98.33n 0
+ 103.25n 0 103.33n {vdd} 108.25n {vdd} 108.33n 0 123.25n 0 123.33n {vdd} 128.25n {vdd} 128.33n 0)

* address, one level on all four bits (row 15 or row 0), changed after the
* previous wordline has closed
Vaddr  addr_src  0 PWL(0 {vdd}
+ 10.75n {vdd} 10.83n 0  20.75n 0 20.83n {vdd}  30.75n {vdd} 30.83n 0  40.75n 0 40.83n {vdd}
+ 60.75n {vdd} 60.83n 0  70.75n 0 70.83n {vdd}  90.75n {vdd} 90.83n 0  100.75n 0 100.83n {vdd})

* precharge off for E0 to E3 of every access
Vpre   pre_src   0 PULSE(0 {vdd} 2n 80p 80p 7.42n 10n)

* write enable, E0 to E2 of each write, after the data
Vwden  wden_src  0 PWL(0 0
+ 2.1n 0 2.18n {vdd} 7n {vdd} 7.08n 0      12.1n 0 12.18n {vdd} 17n {vdd} 17.08n 0
+ 52.1n 0 52.18n {vdd} 57n {vdd} 57.08n 0  62.1n 0 62.18n {vdd} 67n {vdd} 67.08n 0
+ 112.1n 0 112.18n {vdd} 117n {vdd} 117.08n 0)

* data, changed at E0 of a write
Vd     d_src     0 PWL(0 0 12n 0 12.08n {vdd} 62n {vdd} 62.08n 0)
Vdb    db_src    0 PWL(0 {vdd} 12n {vdd} 12.08n 0 62n 0 62.08n {vdd})

* ---------------------------------------------------------------- controller
* the controller's wlen and sae flip-flops: wlen behind a kit clock gate
* that never closes, sae on the clock pin
Xgate  clk VDD VSS VSS VDD VDD enable_clk sky130_fd_sc_hd__dlclkp_1
Xfwlen enable_clk wlen_src rst_n VSS VSS VDD VDD WLEN sky130_fd_sc_hd__dfrtp_1
Xfsae  clk sae_src rst_n VSS VSS VDD VDD SAEQ sky130_fd_sc_hd__dfrtp_1

* ---------------------------------------------------------------- core paths
* as in holsram16_core: wlen through the delay cells and the decoder, sae
* through its buffer
Xwlen_g WLEN    VSS VSS VDD VDD wlen_g  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwlen_d wlen_g  VSS VSS VDD VDD wlen_d  sky130_fd_sc_hd__dlymetal6s2s_1
Xwlen   wlen_d  VSS VSS VDD VDD wlen_i  sky130_fd_sc_hd__buf_2
Xsae    SAEQ    VSS VSS VDD VDD SAE     sky130_fd_sc_hd__buf_12

* address buffers
Raddr  addr_src  addr_in  1k
Xa0    addr_in VSS VSS VDD VDD a0 sky130_fd_sc_hd__buf_2
Xa1    addr_in VSS VSS VDD VDD a1 sky130_fd_sc_hd__buf_2
Xa2    addr_in VSS VSS VDD VDD a2 sky130_fd_sc_hd__buf_2
Xa3    addr_in VSS VSS VDD VDD a3 sky130_fd_sc_hd__buf_2

* decoder of the core, all 16 drivers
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

* other controls through kit buffers
Rpre   pre_src   pre_in   1k
Rwden  wden_src  wden_in  1k
Rd     d_src     d_in     1k
Rdb    db_src    db_in    1k
Xbpre  pre_in  VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_2
Xbwden wden_in VSS VSS VDD VDD WDEN  sky130_fd_sc_hd__buf_2
Xbd    d_in    VSS VSS VDD VDD D     sky130_fd_sc_hd__buf_2
Xbdb   db_in   VSS VSS VDD VDD DB    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- column
Xdut WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B D DB WDEN SAE DOUT BL BLB VDD VSS holsram16_column

* ---------------------------------------------------------------- the other 15 columns
* Rows 0 and 15, the rows read: each cell's two access gates, one on a node
* held at 0 by its pull-down, the other on a node at 1, bitlines
* precharged. Sizes as in holsram16_half, the 15 cells as fingers.
XMon0   VDD WL0  q0  VSS sky130_fd_pr__nfet_01v8 W=6.3  L=0.15 nf=15
XMpd0   q0  VDD  VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=15
XMoff0  VDD WL0  VDD VSS sky130_fd_pr__nfet_01v8 W=6.3  L=0.15 nf=15
XMon15  VDD WL15 q15 VSS sky130_fd_pr__nfet_01v8 W=6.3  L=0.15 nf=15
XMpd15  q15 VDD  VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=15
XMoff15 VDD WL15 VDD VSS sky130_fd_pr__nfet_01v8 W=6.3  L=0.15 nf=15
* SAE pins of 15 sense amplifiers, sizes as in holsram16_senseamp:
* isolation pair, tail, and the set and reset gating
XMsiso  VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=30.0 L=0.15 nf=30
XMstail VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=60.0 L=0.15 nf=15
XMsgp   VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=12.6 L=0.15 nf=30
XMsgn   VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=25.2 L=0.15 nf=30

* wire of the other 15 columns, as extracted from the drawn one: 1.7 fF a
* column on each wordline and 7.4 fF on SAE; the drawn column's own wire
* comes from its extraction. wire scales them in the crossing runs.
.param wire = 1
Csae   SAE   VSS  {wire*111e-15}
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

* ---------------------------------------------------------------- analysis
.control
save v(dout) v(bl) v(blb) v(sae) v(wl0) v(wl15) v(xdut.xcol.xsa.q)
tran 20p 132.01n 0 20p

* The dout latch's nodeset stands alone on its line, where a name that
* the netlist lacks only warns; reading the saved node errors instead.
let latch_start = v(xdut.xcol.xsa.q)[0]

* reads: access, row and DOUT expected
compose reads    values 2  3 4  7  8  9 10 12
compose rows     values 15 0 15 15 15 0 15 15
compose expected values 0  1 0  1  1  0 1  0

let read_errors = 0
let split = supply
let split_300ps = supply
let develop = 0
let window = 1
let t_sense = 0
let before = 0
let parting = abs(v(bl) - v(blb))
let i = 0
while i lt 8
  let k = reads[i]
  let row = rows[i]
  let bit = expected[i]
  let start = 2n + k*10n

  * DOUT at the end of the read
  let sample = start + 9.9n
  meas tran level find v(dout) at=$&sample
  let seen = level gt half
  if seen ne bit
    let read_errors = read_errors + 1
  end

  * wordline 50 %, sae 50 %, and the split at each
  meas tran opening when v(wl$&row)=$&half rise=1 td=$&start
  meas tran firing when v(sae)=$&half rise=1 td=$&start
  meas tran parted when parting=0.1 rise=1 td=$&start
  let late = opening + 0.3n
  meas tran early find parting at=$&late
  meas tran fired find parting at=$&firing
  let this = parted - opening
  let develop = this gt develop ? this : develop
  let this = firing - opening
  let window = this lt window ? this : window
  let split = fired lt split ? fired : split
  let split_300ps = early lt split_300ps ? early : split_300ps

  * sae 50 % to DOUT 50 % where DOUT moves
  if bit ne before
    meas tran settled when v(dout)=$&half cross=1 td=$&firing
    let this = settled - firing
    let t_sense = this gt t_sense ? this : t_sense
  end
  let before = bit
  let i = i + 1
end
let bl_split_mv = split*1000
let split_300ps_mv = split_300ps*1000
let t_develop_ns = develop*1e9
let t_window_ns = window*1e9
let t_sense_ns = t_sense*1e9

* DOUT through the writes of the opposite value, to the next sae
meas tran held5 max v(dout) from=52n to=74.4n
meas tran held11 min v(dout) from=112n to=124.4n
let hold_errors = (held5 gt half) + (held11 lt half)

print read_errors hold_errors bl_split_mv split_300ps_mv t_develop_ns t_window_ns t_sense_ns

* run statistics for the bench time table
rusage all
.endc
.end
