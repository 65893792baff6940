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

## Result

With the patch applied to a copy of the tree at d8b935f, `signoff sim -j 2
signoff/holsram16.toml model --corner ss_cold` gave sae_dout_ns = 2.518
(0.908 without it), model_access_ns = 5.078 against the row's 5 ns
(model_read_access missed), transistor_access_ns = 5.2045 and
access_error_pct = 2.431. The margin is 78 ps: a faster wordline or sae
path at ss_cold (a new replica, for instance) can bring the patched
model's access under 5 ns, and the fault must be checked again then.
