# Pattern bench CPU time

The first pattern deck ran at about 7.5 s of CPU a simulated nanosecond,
about 80 minutes a run over 0.67 us, and the sign-off run holds nine of
them (five corners and four stretch points).

Two settings were found at fault, each in a 40 ns window of the tt deck run
by hand. With a print step of 5 ps the window had not finished after 25
minutes of CPU, against 250 s with a print step of 20 ps and otherwise the
same deck. ngspice also lowers trtol from 7 to 1 whenever a deck holds
XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in the log),
which shortens the steps below the 20 ps limit.

Fix: every transient deck prints at 20 ps, its maximum step, and the
pattern deck sets `xtrtol=7`, the default that every deck without XSPICE
devices runs with. Its reset phase then ran at about 3.2 s a nanosecond
(25 s for 8 ns at tt, six runs side by side). A whole run at ff_hot, made
by hand with seven other runs beside it, took 43 minutes for 37,203 time
points; the sign-off run's own times are in the README.

The 20 ps step of every deck was later replaced by steps chosen from runs
against a 10 ps reference (step_settings.md): 100 ps for the pattern and
standby decks, 50 ps for power, 20 ps for access and column.
