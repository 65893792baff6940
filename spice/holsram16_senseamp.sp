* ============================================================================
* holsram16_senseamp.sp: isolated latch sense amplifier, local sae buffer,
* dout latch
* ============================================================================
* Junction areas: W x 0.29 um of diffusion each side, perimeter 2 (W + 0.29).
* Latch nodes: SA follows BL, SAB follows BLB. DOUT is the cell's BL node.
* The isolation must be cut before the tail conducts: SAEN = not SAE,
* ISO = not SAEN drives the isolation gates, FIRE = SAE and ISO drives the
* tail and the set and reset gating (doc/notes/sense_amp_small_split.md).

.subckt holsram16_senseamp BL BLB SAE DOUT VDD VSS

* local sae buffer
* SAE sees one inverter and one NAND input, about 4 fF a column
XMpbuf  SAEN  SAE   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnbuf  SAEN  SAE   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ISO rises fast into the two 4 um isolation gates and the NAND; off in
* standby, so 0.20 um long: at ff, 1.98 V, 125 C the 0.15 um pfet leaks
* about 0.2 uA a micron (doc/notes/standby_amplifier_leakage.md)
XMpiso  ISO   SAEN  VDD   VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.2  nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* weak and long: ISO falls slowly, so the isolation reconnects 39 to 101 ps after the tail stops
XMniso  ISO   SAEN  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND (SAE, ISO): the tail starts two gates after ISO has cut the isolation
XMpfa   FIREB SAE   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpfb   FIREB ISO   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnfa   FIREB ISO   nfire VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* SAE next to the rail: on its fall the NAND stops the tail at once
XMnfb   nfire SAE   VSS   VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* FIRE drives the tail and the set and reset gating, about 12 fF; off in
* standby, 0.20 um long as XMpiso
XMpfire FIRE  FIREB VDD   VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.2  nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMnfire FIRE  FIREB VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* isolation, on while ISO is low; 4 um so that the latch nodes follow a bitline falling up to 3 V/ns
XMisa   SA    ISO   BL    VDD sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMisb   SAB   ISO   BLB   VDD sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch: sigma Vt 11 mV at 1 x 0.3 um gives 8.5 mV sigma for the pair, 25 mV at 3 sigma against 50 mV
XMna    SA    SAB   TAIL  VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.3  nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMnb    SAB   SA    TAIL  VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.3  nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* PMOS pair stays off until the nodes part, so its mismatch counts little
XMpa    SA    SAB   VDD   VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb    SAB   SA    VDD   VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: wide and short, the pair limits the current
XMtail  TAIL  FIRE  VSS   VSS sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* node sensing inverters, high threshold: only the falling side moves them
XMpra   RA    SA    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnra   RA    SA    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMprb   RB    SAB   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnrb   RB    SAB   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset gated by FIRE: a write pulls one latch node to about |Vtp| through the isolation while FIRE is low
XMprs   RESB  FIRE  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMprr   RESB  RA    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnrs   RESB  RA    nres  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnre   nres  FIRE  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpss   SETB  FIRE  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpsr   SETB  RB    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnss   SETB  RB    nset  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnse   nset  FIRE  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dout latch, NAND2 pair: Q = NAND (SETB, QB), QB = NAND (RESB, Q); 0.84 um pull-ups bring sae to DOUT from 1.12 to 0.94 ns at ss_cold
XMpq1   Q     SETB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpq2   Q     QB    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnq1   Q     SETB  nq    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnq2   nq    QB    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpqb1  QB    RESB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpqb2  QB    Q     VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnqb1  QB    RESB  nqb   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnqb2  nqb   Q     VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output: a kit flip-flop input and 10 fF of wire
XMpo    DOUT  QB    VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMno    DOUT  QB    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends holsram16_senseamp
