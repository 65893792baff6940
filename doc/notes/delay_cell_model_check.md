# Delay cells on a model bin that fails the check at ss

The core's wlen and wden paths held two sky130_fd_sc_hd__dlygate4sd3_1.
Their 0.42 / 0.5 um pfet_01v8_hvt devices fall in a model bin that fails
ngspice's BSIM4 parameter check at the ss corner. Without ng_nomodcheck,
ngspice stops on that bin with "Fatal: Dsub = -0.0586198 is negative" and
"Fatal: Pclm = -0.145303 is not positive". The sign-off runs set
ng_nomodcheck, so they went on and simulated that bin as it stands. At ss,
-40 C, with 1.62 V across gate and drain, it conducts 58.7 uA, against
9.7 uA at W = 0.45 um, 9.2 uA at W = 0.5 um and 10.5 uA for the same
device at tt, -40 C. So the two cells were much too fast at ss, and the
0.49 ns by which wlen_i followed the address at ss_cold
(access_ss_cold_overlap.md) was measured on that error. W = 0.45 um fails the check too (Pclm), but no
netlist uses it.

## Check

tests/test_model_check.tcl collects every (model, W per finger, L) of
spice/*.sp, benches/*.sp and the controller's netlist, with the kit cells
that they use expanded from the kit's SPICE. For each process (tt ss ff sf
fs) it loads one instance of each size in ngspice without ng_nomodcheck and
solves the operating point at -40, 0, 27, 70 and 125 C. ngspice stops at the
first fatal bin, so the test drops that instance, loads the rest again, and
names every failing size. On the old core it failed at ss on the 0.42 /
0.5 um hvt pfet of dlygate4sd3_1 and passed at the other four processes
(29 sizes, about 20 s for the five processes).

## Fix

The chain is one sky130_fd_sc_hd__clkdlybuf4s50_1 and the
sky130_fd_sc_hd__dlymetal6s2s_1 that was there, before the buf_2 (wlen) or
buf_8 (wden). Its devices (0.82 / 0.5 um hvt pfet, 0.65 / 0.5 um nfet) pass
the check at every process. A chain of two of each kit cell, run by hand,
gave a rising delay of 0.37 ns a clkdlybuf4s50_1 at tt and 0.63 ns at ss,
-40 C, against 0.06 and 0.10 ns for dlymetal6s2s_1. The test now passes at
all five processes.

In the access bench (`signoff sim signoff/holsram16.toml access --corner
ss_cold`), wlen_i rises 0.567 ns after the last address buffer output that
moves (t_wlen_lead_ns, the smallest over the accesses); at tt, 0.347 ns.
The read access time at ss_cold is 3.673 ns as before. With the kit cells
of these paths extracted (kit_cell_parasitics.md) the lead is 0.762 ns at
ss_cold, 0.463 ns at tt, 0.584 ns at sf_hot, 0.608 ns at fs_cold and
0.361 ns at ff_hot, the smallest.
