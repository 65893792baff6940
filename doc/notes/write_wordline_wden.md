# Write: wden fell before the wordline

## Status

This change to the four-phase controller was held back. In the
self-timed core wden is (wlen or the replica wordline) and wr, so it
falls only after the row has closed; the access bench's row
wordline_before_wden checks it at every corner.


## Fix

The controller closes the row at E1 in a write as in a read (wlen high
from E0 to E1) and keeps wden from E0 to E2, so the row closes a phase
before wden falls. The write still has the wordline open for one phase
with wden high, against a write time of 0.28 ns at tt and 0.36 ns at
ss_cold (model table).

The first flow run of that controller missed hold on we_q by 0.34 ns
(slow library): we fed both we_q, behind the capture clock gate, which
lags clk by 0.53 ns at ss, and wden's flip-flop behind the enable gate,
which lags it by 0.24 ns, and the hold repair found no delay on the shared
net that kept wden's setup. we_q now sits behind the enable gate with wden,
loaded at the start of an access, so we has one hold requirement: setup
slack 0.058 ns, hold slack 0.079 ns, no violations.

## Cover

The access bench prints t_wl_wden_ns, the written row's wordline 50 % fall
to wden_i 50 % fall, smallest over the writes, judged by the row
wordline_before_wden at every corner: 2.19 ns at tt (signoff sim of the
access bench at tt, 1.8 V, 27 C, on commit 7af1f2d's sources), where the
gap to precharge (t_wl_pre_ns) grew to 3.96 ns.
