# Periphery layout: where the device generator puts a device

The first precharge drawn from layout/holsram16_periph.tcl had 19 errors in
Magic's drc(full), among them poly over the n-tap and p-diffusion within
0.125 um of it: the pull-ups sat lower than drawn. The kit's generator
places a new device by its bounding box's lower left corner on the box, and
that box moves with the gate contacts (`topc`, `botc`), so the first
placement rule, which assumed a fixed box, missed as soon as a device lost
its lower contact.

The generator centres the gate's poly on the device's own origin. With one
contact left out, the diffusion sits 0.155 um (nfet) or 0.18 um (pfet) off
that origin, towards the missing contact (read off the GDS of 2.0/0.15,
0.84/0.15, 2.0/0.5 nfets and 1.0/0.15, 0.42/0.15, 1.0/0.5, 0.5/0.15 pfets).

Fix: periphery_device draws the device, deletes the instance and places the
same cell again with `getcell CELL child 0 0 parent X Y`, moved by that
offset, so that X Y is the centre of the diffusion for every contact choice.
The three blocks then passed Magic's and KLayout's DRC and LVS.
