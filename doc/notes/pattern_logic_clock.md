# Pattern deck on one clock: a stalled transient and a count of 0

## Failure

With the macro on one 100 MHz clock, the pattern deck (`signoff sim
signoff/holsram16.toml pattern --corner tt --at vdd=1.8 --at temp=27`)
first ran 22 minutes without ending, and then, once it ran, printed
bits_ok 0 with every read right.

- A copy of the deck stopped at 40 ns took 192 s with trap (1108 time
  points, 217 rejected, 25016 Newton iterations, 28 a point), and longer
  with gear. The access deck, with the same core, takes 3 iterations a
  point.
- A copy stopped at 220 ns, with dout, wordlines, sae and the bitlines
  written out, showed each row written and read as the checkerboard asks
  (dout0 1.8 V and dout1 0 V after the read of row 0 at 180 ns), while
  bits_ok stayed 0.

## Cause

- The core now takes the clock (its precharge interlock and dummy decode
  gate). The pulse source drove the core's pin with no resistance; the
  other whole-core decks drive it through the source's 100 ohm. With the
  resistor the 40 ns copy took 29 s and 4 iterations a point.
- The pattern driver in Icarus took a d_osc logic clock, as when the
  clock fed only the bridge. At -0.936 degrees it ran in opposite phase
  to the pulse (d_osc starts with its high half); at 179.064 degrees,
  in phase, the accesses were right but the driver's count stayed 0.
  The cause inside the d_cosim exchange was not found.

## Fix

The pulse goes to the core through 100 ohm and to the driver through the
same adc_bridge as dout, as the d_cosim check of mk/ctrl.mk does: the
220 ns copy then counted 32 bits, the two reads it holds, in 157 s
against 159 s with d_osc.
