# Mean-square match: where the sine's product is lost

Before this change, the channel_ms bench read code 71 at tt for 70.7 mV DC and 61 to 66 for the 1
MHz sine of 100 mV peak, so mean_square_match read 7.04 % against its 3 % (extracted core, the
other blocks as schematics). It read 0.0 % at ss_cold and 1.43 % at ff_hot. With the smaller YP
coupling leg below it read 5.63 % at tt. After the comparator and the crossing mends it read
8.2, 4.3 and 8.0 % at tt, ss_cold and ff_hot (clean-clone CI run), and it stays open. The
smaller YP leg was undone later for the FVF margin at a crossing, which left the worst corner
where it was (attempt 1 below). Most of the loss is in the FVF loops, which we could not speed up
without losing phase margin.

## The split at tt

We measured the loss with a scratch bench (msq, not committed). It holds the channel's analog path
from the source to the filter: a 1 kOhm differential source at VCMX, twisq_input and twisq_yshift
on the same input nets as the squarer's x gates, the extracted core and the filter, with the bias
block and the ramp (held in reset) for VC, VCMY and VCMX. The DC points come from a sweep, and the
sine runs from zero phase for 22 us, of which the last ten periods are averaged. The figures below
are the sine's filter mean against the filter level for +70.7 mV DC (40.944 mV), which is what the
channel compares.

| cause | share at the filter, tt |
|---|---|
| odd part of the transfer (+70.7 mV DC reads 40.944 mV, -70.7 mV reads 40.035 mV) | -1.11 % |
| even curvature of the static transfer, averaged over the sine | -0.28 % |
| FVF loops at 1 MHz, with an ideal source (0 Ohm legs) | -4.96 % |
| 500 Ohm source legs into the channel's input load | -2.0 % |
| all together (sine 37.571 mV against 40.944 mV) | -8.24 % |

The odd part is the same on the schematic core (40.932 and 40.047 mV), so it belongs to the
circuit and not to the layout. It is linear at small inputs (0.15 mV at 10 mV) and closes again
near 100 mV. The sine sees only the mean of both signs. We have not traced it further.

The FVF loop share is the largest. The product reaches each output through M6, whose gate-source
voltage is node X less YN. With 0 Ohm source legs the differential of node X reaches 0.983 of its
DC gain (1.405) at 1 MHz and lags the x gates by 15.1 deg. The common mode of node X, which
follows YP through the same loop, reaches 0.979 of YP and lags it by 18.6 deg, so the y that M6
sees is 0.977 of y and lags by about 9 deg. The product then keeps 0.983 x 0.977 x cos(5.9 deg) of
its DC value, about -4.5 %, and the measured share is -4.96 %. At tt the loop crosses unity at 3.3
MHz with no input and at 1.7 to 5.8 MHz over the range (fvf).

The source share comes from the input's load at 1 MHz. Each leg takes about 12 to 14 uS and 36 pF
(INP) or 24 pF (INN), so INP - INN is 0.989 of the source, 5.3 deg late, and x and y lose 1.1 %
each. The conductance is that of the M2 gates behind R_X (omega^2 R_X C^2 with about 7 pF of
gate), and by estimate it costs about 1.3 % of the product. The capacitance is the x gates (about
14 pF a leg) and the coupling legs. The YP leg's 100 pF and 28.4 pF take about 22 pF from INP.

The comparator and the ramp lose nothing. In the channel at tt (channel_ms with the filter
recorded) the sine's frames average 37.1 to 37.2 mV at the filter against 40.90 mV for the DC. A
DC of 67.42 mV, which puts the filter at 37.27 mV, reads 65 (a scratch copy of channel_dc at that level), inside the
sine's 61 to 66. The ripple at the trip spreads the sine's codes by about +-3.

The corners read better for two different reasons. At ss_cold the loops are faster (4.5 MHz at
zero input, fvf), and the sine reads 65 to 68 against 68 for the DC. At ff_hot the loops are
slower (2.5 MHz), but R_X no longer matches the loop there, so the 1 MHz ripple at the filter
grows and the sine's codes spread from 52 to 69 against 70 (channel_ms, first cut, extracted
core). R_X matches the direct x path to the FVF path at tt, so tt has the narrowest spread of the
three.

Note that the row compares the DC code with the span of the sine's four codes, so more ripple at
the filter widens the span and lowers the row's figure with no change in the mean. Attempt 3 below
shows it.

## Attempts

The split leaves two levers, the input's load and the speed of the FVF loops. R_X does not move
the mean, since the x^2 terms it lines up are common to both outputs. It sets only the 1 MHz
ripple and, through its conductance, part of the input's load.

| attempt | channel_ms, tt / ss_cold / ff_hot | codes at tt, DC / sine | kept |
|---|---|---|---|
| first cut | 7.04 / 0.0 / 1.43 % | 71 / 61 to 66 | |
| 1. YP coupling leg halved | 5.63 / 0.0 / 1.43 % | 71 / 62 to 67 | kept, later undone |
| 2. C_Y halved, R_Z doubled | 0.0 % at tt | 71 / 64 to 73 | no, the FVF phase margin is 30 deg |
| 3. R_X halved | 0.0 / 0.0 / 0.0 % | 71 / 61 to 71 | no, see below |

Attempt 1 takes the YP leg to 50 pF and 13.9 pF, which keeps its divider ratio and halves its load
on INP (36 pF to 25 pF a leg at 1 MHz, msq). The sine's filter mean gains 0.35 % at tt (-7.89 %
against -8.24 %). The rows it touches read as follows (extracted core, other blocks as
schematics), first cut against attempt 1.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| yflat flat_err_pct | 0.17 / 0.22 | 0.59 / 0.59 | 0.73 / 1.10 |
| yflat dc_err_pct | -0.05 / -0.01 | -1.03 / -1.04 | 0.93 / 1.28 |
| bw f3db_mhz | 9.14 / 9.32 | 13.43 / 15.71 | 6.48 / 6.33 |
| fvf pm_deg | 58.0 / 58.0 | 61.2 / 60.7 | 54.5 / 54.9 |
| sqlaw error_pct | 0.80 / 0.80 | 1.29 / 1.29 | 0.66 / 0.66 |
| loops shift_dm_pm_deg | 81.4 / 81.4 | 86.8 / 86.8 | 75.5 / 75.5 |
| startup shift_cm_err_mv | -0.17 / -0.17 | 0.09 / 0.09 | -0.35 / -0.35 |
| channel code (min to max) | 62 (62 to 65) / 62 (62 to 66) | 67 (65 to 67) / 67 (65 to 67) | 53 (53 to 69) / 53 (53 to 69) |
| channel_dc code | 127 / 127 | 127 / 127 | 127 / 127 |

The first cut's figures come from the same benches on a clean copy of the commit before this
change. The cost is y flatness at ff_hot, where the YP gates take a larger share of the smaller
leg. It stays inside its limit.

Attempt 1 was undone after the first `make crossings` run on main: with half the leg YP is softer
at the FVF loops' crossover, and DFVF1 read 48.2 degrees at ff, -20 C, 1.98 V (the FVF margin
note). By then the comparator and the other mends had moved the row. With the full leg channel_ms
reads 8.22 % at tt (73 against 64 to 67), 5.80 % at ss_cold (69 against 62 to 65) and 8.0 % at
ff_hot (74 to 75 against 59 to 69), on a scratch copy of main, against 8.2, 4.3 and 8.0 % with the
halved leg (clean-clone CI run of the revision before). The worst corner, which the row judges,
reads the same; ss_cold lost 1.5 points.

Attempt 2 shows what the loop speed is worth. With half of C_Y and twice R_Z (the zero stays near
7.5 MHz) the FVF loops cross unity about twice as high, node X keeps 0.997 of its DC gain at 1 MHz
and lags the y that M6 sees by 0.6 deg, and the sine's filter mean loses 1.6 % in place of 6.3 %
against the static transfer (msq, tt, schematic core). But the phase margin falls to 30.0 deg at
tt (fvf, schematic core). Smaller steps fail too: twelve units of C_Y read 43.9 deg at ff_hot with
R_Z of l = 2.67 um and 46.7 deg with l = 3.5 um. The second pole of the loop is node X, and its
capacitance is the gate area of the FVF pair, which was set for offset (see the squarer offset
note). The row needs that loop about twice as fast at 50 deg, so it is a trade between this row
and the offset row.

Attempt 3 gains 0.48 % in the sine's filter mean, from the smaller conductance of R_X, but the 1
MHz ripple at the filter grows from 0.89 to 3.83 mV (msq, tt, schematic core). The row then reads
0.0 % at every corner because the sine's codes now spread wider (61 to 71 at tt, 65 to 70 at
ss_cold, 52 to 70 at ff_hot), not because the mean moved. We did not keep it, since it undoes the
x-path fix and spreads the channel's code for the same input.

Attempts 2 and 3 ran on the schematic core. Their msq runs and the fvf run at tt had the first
cut's twisq_input, and their channel_ms runs and the fvf runs at ff_hot had attempt 1. Attempt 2
was not run at ss_cold and ff_hot in channel_ms, as its phase margin already fails at tt.
