# CI time

The specification aims CI at 30 minutes. The clean-clone run of commit b150257 took about 71
minutes on the 8 cores, and the clean-clone run of commit ba52233, with the model and the flow
added, took 44 minutes (spec group 2184 s, faults 348 s, the drawn core's configuration about a
minute). The clean-clone runs of 8db225b, c687610 and 68b4371 took 39, 37 and 42.5 minutes, the
last with 288 CPU-minutes. It stays open in the pending list.

The clean-clone run of 8c54073, with the cuts below and the new ramp start-up bench, took 91
minutes and 667 CPU-minutes (`time bash .ci/run`: real 91m14s, user 666m39s; spec group 4653 s,
faults 638 s, the drawn core's configuration about 4 minutes). That machine is slower: the channel
transient of 68b4371 at tt took 268 CPU seconds there beside one other run, against the 113 s that
the older machine took alone. The two runs therefore cannot be compared directly, and the cuts were
measured on the new machine, run against run.

## Where the time goes

In the run of ba52233 the sign-off's runs add up to 16,900 seconds over 36 minutes, so about eight
run side by side the whole time. The whole channel dominates:

| bench | runs | run-seconds |
|---|---|---|
| channel (3 corners and 30 mismatch samples) | 33 | 4807 |
| channel_zero (30 mismatch samples) | 30 | 4193 |
| range | 3 | 1486 |
| comparator_dc (30 samples) | 30 | 1301 |
| channel_ms, channel_lf (46 us records) | 6 | 2116 |
| ramp_ratio (30 samples) | 30 | 919 |
| model | 3 | 776 |

The two mismatch rows of the whole channel (channel_code_mismatch and idle_code_mismatch) are 60
transients of 21.7 us, more than half of the total. One channel transient takes 113 s on one
thread with nothing else running. ngspice's own count puts 68 % of that in device evaluation, over
39,700 accepted time points (about 57 a clock period, set by the clock, the two non-overlapping
phases of the ramp reference and their buffers) at 4.7 iterations each.

The faults group reruns the model's planted fault at every corner. Up to 68b4371 that was the whole
model bench, and at tt that meant three more channel transients. The model's block runs and own
figures are now a bench of their own (model_blocks), which the fault reruns, and the comparison
with the transistor channel (model) runs once, at tt, in the spec group. In `signoff sim` runs on
the design machine, with other runs beside them, the old model bench at tt took 563 s (1652 CPU
seconds, 68b4371), and model_blocks took 388 s at tt, 456 s at ss_cold and 316 s at ff_hot (597,
687 and 426 CPU seconds, e4fc8ec). The converter deck of the model takes nearly all of that time
at every corner, so at ss_cold it now sets how long the fault takes.

## Cuts of 8c54073

Each cut was measured as a pair of `signoff sim` runs at tt on the same machine, the bench of
68b4371 against the bench of 8c54073, side by side (user seconds of the run). Every row keeps its
samples, corners and limits. To put the pairs in CI's terms, each bench's run-seconds in the CI run
of 8c54073 are scaled by its pair's ratio.

| cut | pair at tt, user s, before / after | bench's run-seconds in CI, after / before (scaled) |
|---|---|---|
| channel decks: CHGTOL 0.1 pC and a 10 ns step cap, 37 accepted points a clock in place of 57 | channel 268 / 187 | channel, 33 runs: 9814 / about 14,060 |
| DC-input records (channel_zero, channel_dc) cut to two counted frames, 13.2 us in place of 21.7, with the time steps above | channel_zero 440 / 211 | channel_zero, 30 runs: 5742 / about 11,950; channel_dc, 3 runs: 640 / about 1330 |
| channel_ms switches to the sine two frames sooner (34.45 us in place of 46.5), channel_lf keeps one period of its tone after 6 us (26.5 us in place of 46) | channel_ms 740 / 471, channel_lf 738 / 385 | channel_ms 2175 / about 3420; channel_lf 1701 / about 3270 |
| power's step cap of 10 ns | power 285 / 167 | power 142 / about 240 |
| the model's fault reruns model_blocks (block runs and model) at each corner, not the whole model bench with its three channels at tt | faults' model reruns, 2765 / 1710 CPU seconds (three corners) | |
| the model's converter as one deck a range | model_blocks at ff_hot, 316 / 157 s of wall time, 426 / 413 user s | |

Together the cuts save about 250 CPU-minutes of the run of 8c54073 (the scaled run-seconds, the
model fault's pair, less about 350 s in the spec group, where model_blocks repeats the block runs
at tt and the model's three channel runs gain the new time steps). The new ramp_startup bench adds 1847 run-seconds (31 minutes). So the run of 68b4371
would have taken about 880 CPU-minutes on this machine, and 8c54073 takes 24 % fewer, or 28 % fewer
without the new bench. The quarter is met without the new bench and missed by about one point with
it; the third is not reached.

The figures did not move, except in two places where the time steps did. In channel_ms at tt two of
the sine's frames read one code lower (65, 66, 64, 64 in place of 65, 67, 64, 65), so
mean_square_match, which was open already, reads 9.6 % in place of 8.2 %. The channel bench's frames
read the same at all three corners, and channel_code_mismatch reads 53.6 ... 73.8 in place of 53.5
... 74.3 (mean +- 3 sigma of 30 samples). The record cuts alone, with the time steps of 68b4371,
read exactly the same channel_ms (8.219, 5.797, 8.000 %) and channel_lf (228.196, 175.937, 281.174
mV) figures at the three corners. channel_ms keeps both DC frames, because at ff_hot the first reads
74 and the second 75. channel_zero and channel_dc fail their run if their two frames differ, and in
the CI run of 8c54073 every one of the 30 idle samples read one code in both frames.

## What was tried before

1. The channel decks ran at TRTOL = 1, which XSPICE sets once the logic is in, with the sparse
   solver and a 1 ns step. TRTOL = 7, KLU and a 2 ns step run the channel at tt in 2.2 minutes
   against 4.0 (the same machine, both at once), with the same codes at every corner in CI.
2. The channel records stop at 21.7 us, just after the fourth counted frame ends, in place of
   24.5 us.
3. The comparator benches' first DC sweeps search 10 mV (comparator_dc) and 5 mV (comp_noise)
   about the ideal trip, in place of 30 and 10 mV, since points far from the trip each needed
   gmin stepping. comparator_dc went from 52 to 39 s at tt and read the same trips under
   mismatch.

Together these took CI from 71 minutes to between 37 and 44. Meeting the aim would take fewer
whole-channel transients, which means fewer mismatch samples or frames in rows that are already
met, and those gates stay as they are.

## The I/Q pair

The pair's rows add about 4,300 run-seconds, by the `signoff sim` runs of this revision on the
design machine with other runs beside them: the back-end bench 672, 779 and 714 s at tt, ss_cold and
ff_hot, the quadrature bench about 420 s a corner, the pair's power 209 s, the model's pair run about
420 s, flow_iq about 170 s and loops_iq under 25 s a corner. The back-end bench replaces the 18
whole-pair runs of the first plan. KLU and the channel decks' charge tolerance in the range bench
cut its tt run from 1171 to 796 CPU-s, but its ss_cold run did not finish within 40 minutes in the
clean-clone CI run of 01b7bff, and the options were taken out again (the range solver note).

That CI run ran beside the pair's 30-seed records, at the lowest priority, and stopped with that
error, so its 112 minutes in the spec group measure nothing. The landing run of c09b4b5 passed in
5663 s. The clean-clone run of bdd794e, with nothing else on the machine, took 55 minutes and 406
CPU-minutes (2844 s in the channel's spec group), against 91 minutes and 667 CPU-minutes for
8c54073 without the pair. The same benches ran faster in that run than in earlier ones on this
machine, so the time that the pair adds is not read from these totals.
