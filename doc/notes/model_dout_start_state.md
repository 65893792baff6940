# Model bench: latches and cells that started at 1

The first column deck of the model bench set every cell and both dout
latches to 0 with nodesets, and wrote 1 to row 15 and read it first. At ss,
1.62 V, -40 C the operating point came up with both dout latches at 1 (Q at
1.62 V, QB at 0), so the first read did not move dout, and sae_dout_ns was
taken from the next read's crossing 20 ns later (20.76 ns). At ss, 1.98 V,
-40 C a cell of row 15 came up at 1 in the same way, so the first write
moved nothing and write_ns came out as 20.13 ns in the table of the first
ss_cold run. The first macro deck at tt, with the nodesets of
benches/core_initial.sp alone, read 0xC3A5 first, and one of the bits that
had to rise from 0 was at 1 before that read, so access_ns_0 came out as
13.56 ns.

Fix: the decks hold the dout latches' Q and QB with `.ic` for the operating
point, and the column deck the cells of row 15 too; the nodesets on the
other cells stay. The column deck then gave sae_dout_ns = 0.756 ns at ss,
1.62 V, -40 C and write_ns = 0.210 ns at ss, 1.98 V, -40 C, and the macro
deck 3.569 ns at tt and 4.403 ns at ss_cold for the first read. Both decks
also count a dout or cell that has not left its old value before the read
or write as an error, and the bench stops on it rather than print a
stretched figure.

Later: since 274fed1 the macro deck's dout latches are held by the
conductances of benches/core_initial.sp, and its `.ic` is gone
(nodeset_start_state.md); the column deck keeps its `.ic` and nodesets.
