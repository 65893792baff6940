# A write's row closed too late for the low phase

## Failure

With wlen ended by ACT's fall alone, the access bench at ss, 1.5 V, 0 C
(`signoff sim signoff/holsram16.toml access --corner ss_cold`, sequencing
block as first written, commit 8f982c8 with its working changes) gave
t_low_min_ns = 12.1: after each write, wordline 15 was still high 2 ns
after the falling edge and the written bitline of column 15 was still at
0.21 V 9.9 ns after the rising edge, 0.66 V at the next one. The read of
row 15 that followed started with its bitlines 0.6 V apart the wrong way,
so the bench's time to a 100 mV split found a crossing 5.8 ns late and
read_margin_1v5 came out at -4.99 ns; the reads themselves were right.
At ss_cold, 1.62 V, -40 C the same bench gave t_low_min_ns = 4.46 against
the 5 ns low phase of a 100 MHz clock with a 50 % duty.

## Cause

A write's row ended on ACT's fall, which comes from the controller's
falling-edge flip-flop (about 0.85 ns at ss) and its XNOR and NOR gate,
then the dummy predecoder gate, wlen's buffer, the predecoders, the driver
and the replica wordline; wden and the precharge interlock follow. The
chain left too little of the low phase for the precharge to restore a
bitline from 0 V.

## Fix

The dummy predecoder gate takes CLK on its second input: wlen = ACT and
CLK and not-sae. ACT still sets the rise, since it comes after CLK's; a
write's row now ends one gate after the falling edge, as the architecture
asks, and a read whose replica has not tripped ends there too. At ss,
1.5 V, 0 C the access bench then gave t_low_min_ns = 4.34, read_margin_ns
0.531, and every row met (the same command, at --at vdd=1.5 --at temp=0).
