# Comparator noise against ramp delay

comp_noise refers the first stage's output noise, integrated over its own bandwidth, to the
RAMP input. For a single-pole stage that figure scales roughly as 1/sqrt(A0·C), so it falls
only when the first stage gets more gain or less bandwidth. More bias current does not help:
with the degenerated pairs, 1.3 times the current moved vn_uv from 440 to 439 uV at tt. A slower
first stage, on the other hand, lets the ramp delay depend on the level (the pairs' gain at the
trip point falls with the level), and that delay difference does not cancel in the two-level
slope. The table lists the variants we ran at tt (comp_noise and range, VBP from the 10 uA bench
stand-in, lvt pairs W = 20, L = 0.5 unless noted):

| variant | vn_uv | gain_ratio | note |
|---|---|---|---|
| 60 kOhm degeneration, loads W = 4, L = 1 | 713 | 3.994 | |
| 30 kOhm, loads W = 4, L = 1 | 569 | 3.991 | |
| 3.7 kOhm, loads W = 4, L = 1 | 440 | 3.985 | |
| 30 kOhm, pairs W = 40, L = 1, loads W = 4, L = 1 | 325 | 3.963 | |
| 60 kOhm, pairs W = 40, L = 2, loads W = 1, L = 2, tails W = 8 | 236 | 3.929 | tail margin 14 mV at ss_cold |
| 30 kOhm, 930 kOhm from D2 to D1, pairs W = 40, L = 1, loads W = 8, L = 2 | 281 | 3.968 | |
| 30 kOhm, loads W = 8, L = 2 | 330 | 3.988 | |
| 30 kOhm, loads W = 12, L = 3 (kept) | 223 | 3.982 | |
| 30 kOhm, loads W = 16, L = 4 | 165 | 3.976 | delay 190-280 ns |

The kept variant gives 223, 188 and 282 uV at tt, ss_cold and ff_hot and a gain_ratio of 3.981,
3.974 and 3.994 (range, with twisq_bias). Its delay from the ramp crossing to the logic's CMP is
130-175 ns at tt, so four to six clocks.
