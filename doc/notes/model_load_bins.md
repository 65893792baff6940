# Model bench: lumped loads on a model bin that fails the check

The path deck of the self-timed core first stood for the 16 cells of a
row, the 16 amplifiers' SAE pins, the 16 precharges and the 16 write
drivers with one device each of the total width in fingers (for example
W = 6.72 um, nf = 16 for the access gates of a row), as the earlier path
deck did. At tt, 1.62 V, -40 C ngspice stopped on it:

    Fatal: u0 at current temperature = -0.115075 is not positive.
    Fatal: Pclm = -0.957219 is not positive.
    model xmoff15:nshort_model.16

The same device without fingers (W = 6.72 um, nf = 1) and each real size
with m = 16 pass at tt and ss, 1.62 V, -40 C and 1.98 V, 125 C.

Cause: the kit bins a fingered device by its width per finger and count,
and this combination falls in a bin whose parameters go negative cold.

Fix: every lumped load in benches/model/path.sp and column.sp is the real
device of the block that it stands for (the access gate W = 0.42 um, the
amplifier's SAE inputs 0.42, 0.84 and 1.26 um, the precharge's 1.0 and
0.5 um, the write driver's 2.0 um), with m= on the kit's device for the
count; they lie in the bins that the array itself uses.

Run: ngspice -b on benches/model/path.sp placed at tt, 1.62 V, -40 C with
the header and cells of `signoff sim signoff/holsram16.toml model --corner tt`.
