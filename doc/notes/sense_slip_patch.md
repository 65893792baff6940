# Planted sense fault: patch no longer applied

tests/faults/sense_slip.patch (the amplifier's output inverter at
L = 1.5 um) was written against the earlier amplifier, where the output
devices XMpo and XMno stood at lines 51 and 52. In the current
spice/holsram16_senseamp.sp (local sae buffer, isolation, FIRE-gated set
and reset) they stand at lines 71 and 72 with other context, and
`git apply --check tests/faults/sense_slip.patch` failed with "patch
failed: spice/holsram16_senseamp.sp:48".

Fix: the hunk was made again from the current file, with the same change
(L = 0.15 to 1.5 um on XMpo and XMno) and the same first lines that say it
is a deliberate test bug. It applies with `git apply --check`.
