# Ramp start-up bench: the save list and the run time

The ramp_startup deck runs its two supply ramps one after the other on one copy of the circuit,
through alterparam and reset, so that the 1 us case does not run for as long as the 100 us one. The
first version gave its save command once, before the loop. reset drops the save list, so ngspice
kept every node and device vector, and that run was stopped in its first transient after 13
minutes of CPU time with 1.3 GB in use. The save now follows each reset.

A corner then takes 520 to 600 user seconds for its 151 us of transient. A copy of the deck at tt
accepted about 1570 time points a microsecond (49 a clock period, set by the clock edges and the
non-overlapping phases), with about 70 % of the time in device evaluation. KLU and the default
solver ran in the same time. A relative tolerance of 3e-3 cut the time by about a fifth, and the
deck keeps the default relative tolerance. It takes the channel decks' charge tolerance of 0.1 pC
and their 10 ns step cap instead, which cut a corner to about 400 user seconds. The figure then
reads the same at tt and ss_cold (9.73 and 7.23 us) and one 8-clock window later at ff_hot (13.23
against 12.98 us). The 100 us ramp is 125 us of the 151, and both ramps stay in the row.
