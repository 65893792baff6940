holsram16 sense amplifier bench: reads at a 100 mV split, both data
* ============================================================================
* senseamp.sp: one amplifier, sae where the split reaches 100 mV
* ============================================================================
.option klu
.include ../spice/holsram16_precharge.sp
.include ../spice/holsram16_bitcell.sp

* ---------------------------------------------------------------- supplies
Vvdd   VDD 0 {vdd}
Vvss   VSS 0 0
.csparam half = {vdd/2}
.csparam supply = {vdd}

* ---------------------------------------------------------------- schedule
* Three reads, at 2, 12 and 22 ns: cell A (0), cell B (1), cell A (0).
* E0 +0 precharge off and wordline on, E1 +2.5 wordline off, E3 +7.5
* precharge on and sae off. sae rises at tsae0 to tsae2, which the first
* two passes set; the control block keeps the same defaults in edges.
.param tsae0 = 4.5n
.param tsae1 = 14.5n
.param tsae2 = 24.5n

* start state: cell A holds 0, cell B 1, DOUT 1
* 1 mS to ground for the operating point, gone 20 ps into the transient,
* as in the core's start state: a nodeset does not survive gmin stepping.
Bstart_a  xa.q   VSS I=v(xa.q)*1m*max(0,1-time/20p)
Bstart_b  xb.qb  VSS I=v(xb.qb)*1m*max(0,1-time/20p)
Bstart_sa xsa.qb VSS I=v(xsa.qb)*1m*max(0,1-time/20p)

Vpre   pre_src  0 PULSE(0 {vdd} 2n 80p 80p 7.42n 10n)
Vwla   wla_src  0 PWL(0 0 2n 0 2.08n {vdd} 4.5n {vdd} 4.58n 0 22n 0 22.08n {vdd} 24.5n {vdd} 24.58n 0)
Vwlb   wlb_src  0 PWL(0 0 12n 0 12.08n {vdd} 14.5n {vdd} 14.58n 0)
Vsae   sae_src  0 PWL(0 0
+ {tsae0} 0 {tsae0+80p} {vdd} 9.5n {vdd} 9.58n 0
+ {tsae1} 0 {tsae1+80p} {vdd} 19.5n {vdd} 19.58n 0
+ {tsae2} 0 {tsae2+80p} {vdd} 29.5n {vdd} 29.58n 0)

* controls through kit buffers, sae through the core's buf_12
Rpre   pre_src  pre_in   1k
Rwla   wla_src  wla_in   1k
Rwlb   wlb_src  wlb_in   1k
Rsae   sae_src  sae_in   1k
Xbpre  pre_in   VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_2
Xbwla  wla_in   VSS VSS VDD VDD WLA   sky130_fd_sc_hd__buf_2
Xbwlb  wlb_in   VSS VSS VDD VDD WLB   sky130_fd_sc_hd__buf_2
Xbsae  sae_in   VSS VSS VDD VDD SAE   sky130_fd_sc_hd__buf_12

* ---------------------------------------------------------------- bitline pair
Xpre   BL BLB PRE_B VDD               holsram16_precharge
Xa     BL BLB WLA VDD VSS             holsram16_bitcell
Xb     BL BLB WLB VDD VSS             holsram16_bitcell
* the other 14 cells' junctions and the wire, about 30 fF a line
Cbl    BL   VSS  28f
Cblb   BLB  VSS  28f

Xsa    BL BLB SAE DOUT VDD VSS        holsram16_senseamp

* SAE pins of the other 15 amplifiers, as in the column bench, and the
* wire of 16 columns
XMsbufp VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=18.9 L=0.15 nf=30
XMsbufn VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=31.5 L=0.15 nf=45
Csae   SAE  VSS  43.2f

* output load: kit flip-flop input and wire
Xload  VSS DOUT VSS VSS VDD VDD qload sky130_fd_sc_hd__dfxtp_1
Cdout  DOUT VSS  10f

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
save v(bl) v(blb) v(sae) v(dout) v(xsa.iso) v(xsa.fire) v(xsa.sa) v(xsa.sab)
compose starts   values 2n 12n 22n
compose expected values 0  1   0
compose edges    values 4.5n 14.5n 24.5n
compose helds    values 0 0 0
compose cuts     values 0 0 0

* first pass: sae late. Each edge moves by the time from ISO 50 % to the
* 100 mV split.
tran 10p 32n 0 10p
let parting = abs(v(bl) - v(blb))
let i = 0
while i lt 3
  let start = starts[i]
  meas tran parted when parting=0.1 rise=1 td=$&start
  meas tran cut when v(xsa.iso)=$&half rise=1 td=$&start
  let edges[i] = edges[i] + parted - cut
  let i = i + 1
end
let new0 = edges[0]
let new1 = edges[1]
let new2 = edges[2]
alterparam tsae0 = $&new0
alterparam tsae1 = $&new1
alterparam tsae2 = $&new2
reset

* second pass lands high: ISO rises later with both isolation devices on,
* and its edge kicks the lines apart. Each edge moves again by the time
* that the first pass's split took from the target to the landed split.
tran 10p 32n 0 10p
let parting = abs(v(bl) - v(blb))
let i = 0
while i lt 3
  let start = starts[i]
  meas tran cut when v(xsa.iso)=$&half rise=1 td=$&start
  meas tran held find parting at=$&cut
  let helds[i] = held
  let i = i + 1
end
setplot tran1
let i = 0
while i lt 3
  let start = starts[i]
  let held = helds[i]
  meas tran parted when parting=0.1 rise=1 td=$&start
  meas tran landed when parting=$&held rise=1 td=$&start
  let edges[i] = edges[i] - (landed - parted)
  let i = i + 1
end
let new0 = edges[0]
let new1 = edges[1]
let new2 = edges[2]
alterparam tsae0 = $&new0
alterparam tsae1 = $&new1
alterparam tsae2 = $&new2
reset

* third pass: the split at the cut, DOUT, and the edge order
tran 10p 32n 0 10p
let parting = abs(v(bl) - v(blb))
let nodes = abs(v(xsa.sa) - v(xsa.sab))
let latched = supply
let read_errors = 0
let split = supply
let t_sense = 0
let lead = 1
let i = 0
while i lt 3
  let start = starts[i]
  let bit = expected[i]
  let sample = start + 7.4n
  meas tran level find v(dout) at=$&sample
  let seen = level gt half
  if seen ne bit
    let read_errors = read_errors + 1
  end
  meas tran cut when v(xsa.iso)=$&half rise=1 td=$&start
  meas tran held find parting at=$&cut
  let split = held lt split ? held : split
  meas tran started when v(xsa.fire)=$&half rise=1 td=$&start
  meas tran kept find nodes at=$&started
  let latched = kept lt latched ? kept : latched
  meas tran firing when v(sae)=$&half rise=1 td=$&start
  meas tran settled when v(dout)=$&half cross=1 td=$&firing
  let this = settled - firing
  let t_sense = this gt t_sense ? this : t_sense

  * on the fall, the tail off before the isolation reconnects
  let close = start + 7n
  meas tran stopped when v(xsa.fire)=$&half fall=1 td=$&close
  meas tran joined when v(xsa.iso)=$&half fall=1 td=$&close
  let this = joined - stopped
  let lead = this lt lead ? this : lead
  let i = i + 1
end
let split_mv = split*1000
let latch_split_mv = latched*1000
let t_sense_ns = t_sense*1e9
let tail_lead_ps = lead*1e12
print read_errors split_mv latch_split_mv t_sense_ns tail_lead_ps
rusage all
.endc
.end
