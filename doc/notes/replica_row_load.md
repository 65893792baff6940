# Replica wordline's row load drew a read current

## Failure

In the first integration runs of the core (an ideal controller, tt, 1.8
V, 27 C, a deck of accesses with the supply current written out), each
write took 25 pJ from the core's supply against 11 pJ for a read, and
the current during a write's open row was a steady 4 mW. The replica
stand-in of that run loaded RWL with 16 bit cells whose bitlines sat at
VDD; the replica block as first written loaded it with one wide access
device from VDD into a node held low by a pull-down.

## Cause

Either way the load was a read: with RWL high each load cell's access
device ran from a bitline at VDD into a node held at 0 V, 16 read
currents in all, for as long as RWL stayed high. In a write that is the
whole high phase.

## Fix

The row load keeps the gate area and the channel levels of a row but no
current path: the access gates that would sit over a low node have drain
and source at VSS, the others both at VDD. With the load changed so (on
the stand-in, halves with their pull-down off), the same deck gave 4.9 pJ
a write and 7.4 pJ a read.
