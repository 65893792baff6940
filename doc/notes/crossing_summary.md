# Crossing summary that read a failed run as figures

In the first `make crossings` run two access runs were stopped by the
kernel for want of memory (ngspice exit code -9), because other runs were
sharing the machine when make chose its job count. signoff then prints
"access CORNER: ngspice: exit code -9; see ..." on the line where a run's
figures stand, and tcl/crossings.tcl printed that text as the run's
figures, with no error.

Fix: the summary takes a figure line only when it starts with NAME=value,
prints any other text there as an ERROR and exits non-zero. The two runs
were made again alone (doc/crossings.rst).
