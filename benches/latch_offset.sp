holsram16 latch offset: drawn column against the schematic, DC-held bitlines
* ============================================================================
* latch_offset.sp: sense amplifier flip point, extracted and schematic
* ============================================================================
* holsram16_column is the drawn column from the sign-off cell list; its
* schematic twin comes from the spice folder.
.include ../spice/holsram16_colsch.sp

.csparam supply = {vdd}
.csparam half = {vdd/2}

* ---------------------------------------------------------------- supplies
Vvdd   VDD 0 {vdd}
Vvss   VSS 0 0

* ---------------------------------------------------------------- bitlines
* Each pair is held at a common level 50 mV under VDD, half a minimum
* split, through 1 kohm. The control loop moves the DC values.
Vblx   blx_s   0 {vdd - 0.05}
Vblbx  blbx_s  0 {vdd - 0.05}
Vbls   bls_s   0 {vdd - 0.05}
Vblbs  blbs_s  0 {vdd - 0.05}
Rblx   blx_s   blx   1k
Rblbx  blbx_s  blbx  1k
Rbls   bls_s   bls   1k
Rblbs  blbs_s  blbs  1k

* ---------------------------------------------------------------- sae
* one kit buffer for all 16 amplifiers, as in the core
Vsae   sae_s   0 PULSE(0 {vdd} 0.3n 80p 80p 5n 10n)
Rsae   sae_s   sae_in  1k
Xsae   sae_in  VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_12

* ---------------------------------------------------------------- column, extracted
* wordlines low, precharge off, write enable low
Xdut   VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+      VDD VSS VSS VSS SAE doutx blx blbx VDD VSS holsram16_column

* ---------------------------------------------------------------- column, schematic
Xsch   VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+      VDD VSS VSS VSS SAE douts bls blbs VDD VSS holsram16_colsch

* bitline wire of a schematic column, as extracted from the drawn one
* (node capacitance of BL and BLB)
Cbls   bls     VSS  11.3f
Cblbs  blbs    VSS  11.5f

* ---------------------------------------------------------------- other columns
* SAE pins of the other 14 amplifiers: SAE drives only the local sae
* buffer of each (SAEN inverter 0.42 and 0.84, NAND 0.84 and 1.26 in
* holsram16_senseamp), here as fingers with their drains and sources on
* the rails, and SAE wire of 15 columns at 2.69 fF each, the node
* capacitance of SAE extracted from the drawn column (which brings its
* own).
XMsp1  VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=5.88  L=0.15 nf=14 ad=1.7052 as=1.7052 pd=12.34 ps=12.34
XMsp2  VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=11.76 L=0.15 nf=14 ad=3.4104 as=3.4104 pd=24.1  ps=24.1
XMsn1  VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=11.76 L=0.15 nf=14 ad=3.4104 as=3.4104 pd=24.1  ps=24.1
XMsn2  VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=17.64 L=0.15 nf=14 ad=5.1156 as=5.1156 pd=35.86 ps=35.86
Csae   SAE     VSS  40.4f

* ---------------------------------------------------------------- dout loads
* kit flip-flop D pin and wire, as in the macro benches
Cpinx  doutx   VSS  2f
Cwirex doutx   VSS  10f
Cpins  douts   VSS  2f
Cwires douts   VSS  10f

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
save v(doutx) v(douts) v(xdut.xcol_xsa_sa) v(xdut.xcol_xsa_sab) v(xsch.xsa.sa) v(xsch.xsa.sab)

* Each run holds BL - BLB at one value for each column and fires sae
* once (50 % at 0.6 ns at tt). The decision is the sign of SA - SAB at
* 2.5 ns rather than dout, which near the flip point waits for the latch
* nodes to part; the ends of the bracket must also give the full dout.
* The bracket is halved 11 times, to 0.15 mV. Note that at ff_hot the
* extracted flip point moves by up to 1.5 mV with the step limit (2 to
* 20 ps) and reltol, with no trend; the schematic's does not move.
let common = supply - 0.05
let range = 0.15
let low_x = -range
let high_x = range
let low_s = -range
let high_s = range
let bracket_ok = 1
let step = 0
let steps = 13
while step lt steps
  if step eq 0
    let split_x = low_x
    let split_s = low_s
  end
  if step eq 1
    let split_x = high_x
    let split_s = high_s
  end
  if step gt 1
    let split_x = (low_x + high_x) / 2
    let split_s = (low_s + high_s) / 2
  end
  let value = common + split_x / 2
  alter vblx dc = $&value
  let value = common - split_x / 2
  alter vblbx dc = $&value
  let value = common + split_s / 2
  alter vbls dc = $&value
  let value = common - split_s / 2
  alter vblbs dc = $&value
  tran 5p 2.5n 0 10p
  let last = length(time) - 1
  let one_x = v(xdut.xcol_xsa_sa)[last] gt v(xdut.xcol_xsa_sab)[last]
  let one_s = v(xsch.xsa.sa)[last] gt v(xsch.xsa.sab)[last]
  let high_dout = (v(doutx)[last] gt 0.9 * supply) + (v(douts)[last] gt 0.9 * supply)
  let low_dout = (v(doutx)[last] lt 0.1 * supply) + (v(douts)[last] lt 0.1 * supply)

  * ends of the bracket: 0 at the low end and 1 at the high end
  if step eq 0
    if one_x + one_s + (2 - low_dout) ne 0
      let bracket_ok = 0
    end
  end
  if step eq 1
    if one_x + one_s + high_dout ne 4
      let bracket_ok = 0
    end
  end
  if step gt 1
    if one_x
      let high_x = split_x
    else
      let low_x = split_x
    end
    if one_s
      let high_s = split_s
    else
      let low_s = split_s
    end
  end
  destroy
  let step = step + 1
end

if bracket_ok
  let flip_extracted_mv = 500 * (low_x + high_x)
  let flip_schematic_mv = 500 * (low_s + high_s)
  let offset_mv = flip_extracted_mv - flip_schematic_mv
  print offset_mv flip_extracted_mv flip_schematic_mv
else
  echo "error: a column did not read 0 at BL - BLB = -150 mV and 1 at +150 mV, so no flip point is bracketed"
end

* run statistics for the bench time table
rusage all
.endc
.end
