# Back-end bench of the pair

The backend bench holds the back end of both tops on one 32 MHz clock. The pair's side is one
twisq_ramp with two twisq_comparators (I and Q), and the channel's side is a second twisq_ramp
with one comparator and the dummy pair B (twisq_rampload). Each comparator reads its own
twisq_filter, driven through R_L = 6 kOhm a leg about VC from DC levels as in the range bench, and
each side has its own twisq_bias and kit buffers. RAMP_RST follows the logic's frame of 8 reset
clocks and 128 ramp clocks, released 0.4 ns after a clock edge.

Q and the channel's comparator sit at 7.5 mV (differential, at the filter) on the narrow range,
near mid-scale, and I steps through its cases one frame each:

| frame | I | what it shows |
|---|---|---|
| 1 | 7.02 mV | I trips 2 to 5 clocks ahead of Q, as in quadrature use |
| 2 | Q's level | I trips with Q |
| 3 | zero | I trips at the ramp's start |
| 4 | 26 mV | I never trips (above the ramp's end at every corner) |
| 5, 6 | 26 mV | the other range, for the slopes |

The figure xtalk_edge_ns is the spread of Q's comparator edge, measured from the release of
RAMP_RST, over frames 1 to 4. The deck checks that each case landed where it should. Q's edge
must come before clock 88, I must trip 2 to 5 clocks ahead of Q in frame 1, within one clock of
Q in frame 2 and within 16 clocks of the release in frame 3, and it must stay high through frame
4. If any case misses, the deck prints the edges and no figures, so the rows fail.

I moves to its next level 88 clocks into each frame, after Q's edge at every corner (41, 54 and
70 clocks at ss_cold, tt and ff_hot). The level below Q comes first, because it then settles from
the operating point. Only the level steps to Q's level, to zero and to full scale follow in the run, and they
need to land within a clock of Q, near the ramp's start and above its end.

## Frame start and drift

Three frames run before frame 1, uncounted, with I at frame 1's level, and frame 1 is released at
13.4 us. Two effects set that.

- Each reset shorts RAMP, still at the ramp's end, to VREF. The charge on RAMP's gate loads (two
  pair Bs, about 0.8 pF) lifts VREF by about 4.3 mV on the narrow range, and VREF relaxes through
  its divider during the next ramp. That draws current from RAMP's capacitance to ground into
  C_r, so every frame that follows a ramp is about 0.9 % steeper than the first one after a long
  reset. In normal operation every frame follows a ramp.
- The ramp's switched-capacitor reference settles within 2 % in 2.25 to 5.25 us (ramp_ref), and
  half a clock is 0.9 % of Q's edge time.

The channel's comparator repeats Q's case in every frame, at Q's level on a ramp of its own that
no I comparator touches, so channel_edge_spread_ns, the spread of its edge over frames 1 to 4,
reads the drift that is left: under 0.01 ns at tt, 0.17 ns at ss_cold and 0.03 ns at ff_hot.

## Results

`signoff sim` of backend on commit 0c3a655 (every block on its schematic, no mismatch). Each
edge is read to 0.01 ns, because .meas keeps seven digits.


| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| xtalk_edge_ns, spread of Q's edge | <= 15.6 | 0.01 | 0.23 | 0.08 |
| channel_edge_spread_ns, the drift | | under 0.01 | 0.17 | 0.03 |
| Q's edge after the release, ns | | 1675.5 | 1284.5 | 2200.7 |
| I ahead of Q, below Q / at Q's level, clocks | 2 to 5 / within 1 | 3.32 / 0.20 | 2.50 / 0.37 | 4.43 / 0.07 |
| ramp_match_wide_pct | +-1 | -0.0002 | 0.0003 | -0.0024 |
| ramp_match_narrow_pct | +-1 | 0.0022 | 0.0020 | 0.0013 |
| range_ratio | 3.84 to 4.16 | 4.019 | 4.022 | 4.019 |

The spread, drift included, bounds the crosstalk that the pair adds. It is 0.23 ns at most
against the 15.6 ns allowed, so I's trips move Q's by less than a hundredth of a code. The two ramps match to a few thousandths of a percent because both carry the same two pair
Bs, and pair B's gate charge follows RAMP - VREF alone, whichever comparator trips.

## Slopes and range ratio

The slopes of RAMP - VREF are taken from 0.5 to 3.5 us after the release, as in the range bench,
on frame 4 for the crosstalk range and on frame 6 for the other. Frame 5 is the first frame on
the other range and starts with the VREF kick of the crosstalk range's ramp end, so it is not
used. ramp_match_wide_pct and ramp_match_narrow_pct are the pair's slope against the channel's,
and range_ratio is the pair's wide slope over its narrow slope. The ratio from slopes leaves out
the comparator's delay and the ramp's pedestal, which the range bench's two-level trip times
cancel, and it is the same definition as the model's range ratio.

## Crosstalk on the wide range

`.param xtalk_range=0` runs frames 1 to 4 on the wide range with every level four times larger,
and frames 5 and 6 on the narrow range. `make backend-wide` runs it at tt, ss_cold and ff_hot
outside CI, and doc/records/backend-wide.md holds the result.

## Failures on the way

- The first cut held both ramps in reset for 320 clocks (10 us) and counted from the first frame.
  Q's edge came 36 ns later in frame 1 than in frame 2 at tt (1772.5 against 1736.3 ns), so the
  spread read 37.6 ns, and the channel's comparator read 37.4 ns, so this was no crosstalk. The
  first frame after a long reset lacks the VREF kick above. The frames now run from clock 20 and
  the count starts at the fourth.
- The second cut ran I at Q's level, 0.45 mV below, Q's level again, zero and full scale, with
  the repeat of Q's level for the drift. At ss_cold I tripped only 1.996 clocks ahead of Q in
  the frame below Q (`signoff sim` at ss_cold, commit 909e103), so the case missed its window
  and the bench printed no figures. The leads put I's level about 0.07 mV above its target at
  the trip, and 0.06 mV below Q's level in the repeat, so the filter's slow pole there is near
  1.2 us. The level below Q now comes first, settled from the operating point, 0.48 mV below,
  and the drift is read from the channel's comparator, which saves the repeated frame.
- With the channel decks' 10 ns step cap, one frame's edge read 1.45 ns early on both Q and the
  channel's comparator while the others agreed within 0.1 ns, so the spread was the step's
  interpolation error. A 2 ns cap reads the five edges within 0.01 ns in the same run time (9.9
  against 10.3 minutes at tt), because the clock's edges and phases set most of the steps.

## Run time

The transient is 38.2 us (three uncounted frames, four counted and two on the other range). The
runs above took 672, 779 and 714 user seconds at tt, ss_cold and ff_hot, on a machine shared
with other runs, so the bench adds about 2,200 run-seconds to CI.
