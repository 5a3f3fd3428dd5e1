# Comparator offset under mismatch

The first cut's comparator (two pfet_01v8_lvt pairs) had a trip offset far above the squarer's own
(about 2 mV at the comparator input on the wide range). comparator_dc with 30 mismatch samples at
tt (twisq_bias, signed trip error at INP-INN = 30 mV) gave a sigma of 7.46 mV, from -14.2 to +19.4 mV, with a nominal error
of -0.02 mV.

## Cause

The kit's mismatch models vary only the threshold, with 10.9 mV um for pfet_01v8_lvt, 5.5 mV um
for nfet_01v8_lvt and 3.4 mV um for nfet_01v8 (per device, sigma = A/sqrt(WL)). The four lvt input
devices (W = 20, L = 0.5) have 3.4 mV each, and the offsets of both pairs add, so the inputs alone
give 6.9 mV. The weak-inversion mirror carries the current of both pairs, while each degenerated
pair has a transconductance near 35 uS, so the mirror's 1.3 mV is referred to the input about four
times larger. The split tails with 30 kOhm between them add their current mismatch times 30 kOhm.
The kit's continuous models also stop at L = 20 and W = 1000 um.

## Candidate

A candidate (not in the block yet) reached a sigma of 0.45 mV at tt (30 samples):

| change | reason |
|---|---|
| inputs lvt W = 600, L = 4 | 0.22 mV a device, source as low as the old L = 0.5 device |
| one tail a pair, no degeneration | tail mismatch becomes a small gain error, full weak-inversion gm |
| nfet_01v8 sinks take 8.75 of 10 uA a side | the lvt mirror carries 1.25 uA, so its mismatch counts 0.44 times |
| 120 kOhm from D2 to D1 | first-stage gain near 10, so D2 does not rail during the reset |
| tails pfet_01v8 W = 256, L = 4 (a later step) | weak inversion, so the tail current does not follow its Vds at ss_cold |

With long tails (W = 80, L = 16), comparator_dc at tt read a trip error of -0.61 to -2.45 mV (mean -1.47 mV, a systematic
part from the second stage's trip level divided by a gain of 10), a trip slope of 0.978 to 0.996,
a tail margin of 424 mV and 27.2 uA. range at tt read a gain_ratio of 3.767, below its limit of
3.84, and a delay of 296 and 306 ns on the wide range and 195 and 118 ns on the narrow one, against
144 to 183 ns before. The wide ramp slope fell from 18.9 to 15.6 mV/us because the input devices'
gate capacitance loads RAMP (about 3.6 pF next to C_r = 17 pF).

Those long tails sat near their knee at ss_cold, where the source of pair B rises with the
ramp level, so pair B lost current and, with no degeneration, gain: the trip error at 30 mV was
-4.4 mV and the trip slope 0.945. With the weak-inversion tails, the nominal trip error at 30 mV
is -0.23, -1.49 and +0.67 mV and the trip slope 0.999, 0.981 and 1.006 at tt, ss_cold and ff_hot,
and pair A keeps 87 mV of saturation margin at a common mode of 0.32 V at ff_hot (it was 42 mV
into triode). The mismatch run was not repeated with these tails. The range delay grew to 400 to
500 ns and gain_ratio stayed at 3.766, so the candidate does not replace the block.

The remaining nominal error comes from the mirror carrying only an eighth of the pair current:
a 2 % tracking error between the pfet tails and the nfet sinks moves the mirror current by 16 %,
and the second stage's trip level moves with it.

The next step is a faster first stage with the same input area: a lower-capacitance drain node
(the 600 um drains dominate it), a second stage that compares D2 with D1 rather than with a fixed
trip level, and a matched dummy on VREF only if the ramp's slope loss is to be trimmed in
twisq_ramp.

## Second candidate: resistor loads and a second differential stage

The second candidate (a scratch netlist, not in the block) keeps one tail a pair and no degeneration, with pair A at lvt W = 300, L = 6 and pair B at W = 200, L = 4
(the same W/L, so both pairs have the same gm and the same large-signal curve). The first stage is
loaded by two 0p69 resistors of l = 200 to VSS, so no threshold mismatch sits in its load, its gain
is about 5 and its drains stay near 0.40 V. A pfet lvt pair (W = 40, L = 2) with an nfet mirror
compares D2 with D1, and an nfet common-source stage at the mirror's current density drives the
output inverter.

On the schematic with twisq_bias, comparator_dc at tt with 30 mismatch samples gave a trip error
sigma of 0.88 mV (-1.45 to +1.51 mV), against 7.46 mV for the block. Nominal comparator_dc figures
for the faster variant described below:

| corner | trip_err_mv | trip_slope | sat_margin_b_mv | tail_margin_mv | sat_margin_a_low_mv | idd_ua |
|---|---|---|---|---|---|---|
| tt | 0.07 | 1.003 | 521 | 504 | 297 | 21.9 |
| ss_cold | 0.17 | 1.006 | 799 | 183 | 574 | 14.6 |
| ff_hot | -0.03 | 0.999 | 201 | 833 | -15 | 32.6 |

The block reads 130, 286 and -42 mV of pair A saturation margin at the same three corners. RAMP
sees 1.16 pF (an AC probe at the trip point), and the wide ramp slope fell from 18.9 to 17.7 mV/us.

The candidate was not adopted because the range delays are still too long and depend on the level.
The first version read 201/223 ns (wide) and 276/296 ns (narrow) at tt. Stronger second and third
stages with L = 1 nfets (the faster variant: second stage 5 uA, third stage 2.5 uA) brought this to 132/155 and 166/190 ns at tt, 154/170 and 194/215 ns
at ss_cold, and 126/162 and 160/186 ns at ff_hot, with gain_ratio 3.958, 4.071 and 3.875. The
difference between the two levels of a range (about 23 ns at tt, 36 ns at ff_hot) comes from the
undegenerated weak-inversion pairs, whose gm at the trip point falls by about a third at the high
level, so the second stage integrates a slower ramp there. comp_noise read 1048 uV (a0 = 1.35
from RAMP to D2 alone, f3 = 6.1 MHz), far above the block's 223 uV. The channel bench at tt read
code 72 (frames 69 to 72) against 69, since the added RAMP load slows the ramp. The mismatch run
was made on the first version only and was not repeated for the faster variant, whose smaller L = 1 mirror adds
some offset. The next step is to linearize the pairs without adding tail mismatch (for example a
higher inversion level for both pairs), and to find the noise source at D2.

## Third candidate: native pairs, cascodes and resistor loads (in the block)

The third design moves the input pairs to nfet_05v0_nvt. The native device has 6 mV um of
threshold mismatch, and its thick oxide gives about a third of the gate capacitance per area of
the thin-oxide devices, so a large input device loads RAMP far less than an lvt one of the same
offset. Its threshold of about 0.15 V (body effect included) leaves an nfet tail room below an
input common mode near 0.55 V, which no regular-threshold pfet pair had.

| part | sizes | reason |
|---|---|---|
| pairs A and B | nfet_05v0_nvt, four W = 100, L = 3 instances a device (1200 um^2) | 0.17 mV a device; the model's bins end at W = 100 |
| tails | one nfet_01v8 W = 400, L = 8 a pair, 10 uA, own gate line | weak inversion, so V_dsat stays near 60 mV |
| cascodes | nfet_01v8 W = 10, L = 1, gates at VDD, one set a pair | pair A's drains stay still while the ramp moves pair B |
| first-stage loads | res_high_po_2p85, about 30 kOhm | no threshold mismatch in the load |
| second and third stages | nfet pairs with 140 kOhm resistor loads | gain ahead of the single-ended stage |
| fourth stage | nfet pair with a pfet_01v8_lvt mirror, then a common-source stage sinking the mirror's current | differential to single-ended with little systematic offset |

The comparator draws 40.5 uA at tt (comparator_dc), against 18.8 uA for the previous block in the
same operating point.

### Figures

All figures below are from the schematic, with twisq_bias.

comparator_dc with 30 mismatch samples at tt gave a trip error at 30 mV of -1.14 to +0.76 mV,
sigma 0.439 mV, so mean +-3 sigma is -1.34 to +1.29 mV and comparator_offset is met. The trip
slope under mismatch spans 0.973 to 1.001 (sigma 0.0077), so the error at 110 mV reaches 3.7 mV
in the worst sample. That part is a gain error, which the range ratio does not see.

Nominal comparator_dc:

| corner | trip_err_mv | trip_err_max_mv | trip_slope | sat_margin_b_mv | tail_margin_mv (0.32 V) | tail_margin_035_mv | sat_margin_a_high_mv | idd_ua |
|---|---|---|---|---|---|---|---|---|
| tt | -0.06 | 1.59 | 0.984 | 443 | 136 | 161 | 340 | 40.5 |
| ss_cold | -0.08 | 2.70 | 0.973 | 331 | 99 | 123 | 225 | 27.2 |
| ff_hot | -0.05 | 1.02 | 0.990 | 542 | 175 | 200 | 271 | 60.0 |

We take the trip slope below 1 to come from the undegenerated weak-inversion pairs: pair B's
common mode rises with the trip level, and its source with it, so its slope factor falls and it
gains a little over pair A at large inputs. No run has separated this from other causes.

range (two DC levels a range, decision delay counted from the instant the inputs reach a static
copy's trip point):

| corner | gain_ratio | wide gain (codes/mV) | decision delay wide, low/high (ns) | narrow, low/high (ns) | delay_shift_ns |
|---|---|---|---|---|---|
| tt | 4.020 | 1.692 | 78.7 / 82.8 | 102.1 / 102.4 | 4.06 |
| ss_cold | 4.016 | 1.321 | 91.3 / 96.9 | 116.8 / 117.5 | 5.56 |
| ff_hot | 4.023 | 2.158 | 71.3 / 74.1 | 91.6 / 91.6 | 2.82 |

The delay moves much less than with the second candidate, although the pairs are again
undegenerated. Our reading is that the first three stages are resistor-loaded, so their poles do
not follow the pairs' transconductance, and a chain of fixed poles delays a ramp by the sum of
their time constants whatever its gain.

comp_noise (an estimate from .noise, differential output of the three resistor-loaded stages
referred to RAMP) read 152, 176 and 142 uV at tt, ss_cold and ff_hot, with a gain of 66, 42 and 88
and a bandwidth of 6.4, 5.3 and 7.6 MHz. RAMP sees 0.70, 0.67 and 0.74 pF 10 mV below the trip.
The channel at tt reads 62 (frames 62 to 65), the code the previous block gave, so C_r was left
as it is.

In the whole channel at the nominal sizes, channel_zero at tt reads 0 and power at tt reads
0.683 mW. channel_lf at ss_cold, with its tail probe moved to the new nfet tail (V_DS less
V_dsat of XTA), reads a least tail margin of 176 mV while the filter outputs' common mode swings
from 0.387 to 0.783 V. channel_zero at tt with 30 mismatch samples reads 0 to 5 (23 samples at 0,
the largest 5 in sample 15), so idle_code_mismatch is met. The sine under mismatch (channel, 30
samples) has not been run with this comparator.

Two figures are weaker than the rest. The trip slope is 0.973 at ss_cold, so a trip at 110 mV
comes 2.7 mV early, and with pair A's common mode at 0.32 V the tail keeps only 99 mV of margin at
ss_cold. Neither has a row of its own; the range ratio and the channel's own tail margin are met.

### Simulation time

Every DC point of this comparator needs gmin stepping in ngspice (about 50 ms a point against
1 ms for the previous block). Swapping the native devices or the load resistors for other kit
devices does not change it, and the cause was not found. comparator_dc and comp_noise therefore
sweep RAMP coarsely and then finely about the trip found. This gives the same trip within 5 uV at
tt and brings comparator_dc from about 8 minutes a corner to under one. The range bench's static copy
took 22 to 29 minutes a corner in a loaded CI run, close to the 30-minute run limit, so its sweeps
now go coarse, medium and fine (about 110 points a trip in place of 560), with the same delay_shift
at tt and ss_cold (3.80 and 5.59 ns) in 9 to 10 minutes, and the bench has 40 minutes.
