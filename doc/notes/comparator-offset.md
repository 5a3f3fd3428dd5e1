# Comparator offset under mismatch (open)

A 10-sample mismatch run of comparator_dc at tt (twisq_bias, trip at INP-INN = 10 mV) gave trip
errors from -14.3 to +19.3 mV, so a sigma near 9 mV, while the nominal error is 0.02 mV. The
degenerated pairs have a small transconductance (about 35 uS), and the weak-inversion mirror load
(about 150 uS) refers its own mismatch to the input about four times larger. The lvt input
devices (W = 20, L = 0.5) add their threshold mismatch directly. On the narrow range one mV is
about 4.4 codes, and in a 10-sample range run at tt two samples found no narrow-range trip
inside the ramp (one at 7.5 mV, one at 22.5 mV). The other eight gave a gain_ratio from 3.917
to 4.134.

We tried input devices of W = 40, L = 1, strong-inversion loads (two W = 2, L = 12 fingers a side)
and 700 kOhm from D2 to D1. The sigma fell to about 4 mV at tt, but at ff_hot the loads lifted
the pair drains until pair B was 104 mV into triode and the trip slope fell to 0.71 (range read
4.42). That variant is not kept. A cure needs either much larger input and load devices or an
offset-cancelling scheme, and it is not in this cut.
