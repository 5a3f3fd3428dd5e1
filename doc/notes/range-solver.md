# Range bench with KLU

To pay for the pair's rows in CI, the range bench was given the channel decks' options, KLU and
CHGTOL = 0.1 pC. At tt the run took 796 CPU-s against 1171, and its figures moved by 0.05 % (gain
ratio 4.0194 against 4.0216, `signoff sim` at tt on commit b1f2b37, a pair of runs side by side).
It was not run at ss_cold or ff_hot before it went into CI.

In the clean-clone CI run of 01b7bff the range bench at ss_cold had not finished after its 40
minutes, so range_ratio and comparator_delay_shift gave no value there and the run failed. Its log
stopped in the static comparator's DC sweeps, where operating points fell back to gmin stepping 224
times by then, against 78 in a whole run with the default solver at ss_cold (`signoff sim` of range
at ss_cold on the netlists of commit dd5a1fb, 1282 CPU-s, which met both rows). The machine was
also loaded beyond its 8 cores at the time.

The options are taken out again, so the range bench is the deck that ran at all three corners on
dd5a1fb. A solver change in a bench is now run at every corner before it goes into CI.
