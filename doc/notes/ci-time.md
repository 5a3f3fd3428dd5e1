# CI time

The specification aims CI at 30 minutes. The clean-clone run of commit b150257 took about 71
minutes on the 8 cores, and the clean-clone run of commit ba52233, with the model and the flow
added, took 44 minutes (spec group 2184 s, faults 348 s, the drawn core's configuration about a
minute). The clean-clone run of 8db225b, with the same circuits and benches, took 39 minutes (spec
group 1947 s, faults 335 s), and that of c687610 37 minutes (spec group 1831 s, faults 337 s). It
stays open in the pending list.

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

## What was tried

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
