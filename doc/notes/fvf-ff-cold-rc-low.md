# FVF phase margin at ff, -20 C, 1.98 V with R and C low

With the fast process at -20 C and 1.98 V, and with the resistors and capacitors low, the fvf
bench read 46.5 degrees in the second DFVF at -100 mV (crossover 7.9 MHz), against at least 50
(corner ff_cold_rc_low of the squarer's configuration, extracted core, `signoff sim` on 61250e9).
No corner had put these four together: CI's corners take R and C low only at ff and 85 C, and
the crossings take them low only with ss.

## Cause

M7 runs in weak to moderate inversion (gm/Id about 19 /V at 134 uA in that case), so its gm,
and with it the loop's crossover, rises about as fast as its current. The fast process at
-20 C gives the highest current density. The loop gain in that case lags an integrator by
about 5 degrees a MHz from 1 to 10 MHz. The lag fits the node-X pole (the FVF pair's
gate area on X) and the pair's long channel, and R_Z's zero covers only part of it. So the
margin falls as the crossover rises, and the low MIM and poly corner moves the crossover up
further. R_Z is not the knob: l = 2.25 and 2.5 um read 45.6 and 46.2 degrees there (46.5 at
2.75).

## Attempts

Each was run on the extracted core, in scratch copies of 61250e9 with the change. The mean-square match is the pending row, and before any
change it read 9.6, 7.2 and 8.0 % at tt, ss_cold and ff_hot.

1. C_Y of 20 units (36 pF), the trial that the issue named. The margin read 56.3 degrees at the
   crossing. But the mean-square match read 13.7, 11.6 and 14.7 %: more C_Y slows the loop's
   low-current end, whose crossover is near 1 MHz at ff_hot, and that end sets the squarer's
   response at 1 MHz. This attempt was left out.
2. Source degeneration of M7, 84 Ohm of generic poly. The margin read 52.7 degrees. But the
   resistor's drop comes off M7's drain-source headroom at the top of the y window. At ss_cold
   the square-law error rose from 1.20 to 2.02 %, the y bandwidth fell from 21.2 to 10.2 MHz,
   and the mean-square match rose from 7.2 to 10.3 %. This attempt was left out.
3. A Miller capacitor CM from Y to X across M7 (the fix below). Its weight is the gain from Y
   to X, gm7 / gm_X, which grows with M7's current, so it slows the fast end more than the
   slow one. It also splits the node-X pole from Y. On the schematic, 0.5, 1 and 2 pF read
   47.7, 50.8 and 56.3 degrees at the crossing, and the mean-square match was no worse at
   tt, ss_cold or ff_hot (8.2 % at tt with 1 and 2 pF). Extracted, 1.5 pF read 54.5
   degrees, but one code less in the sine's highest frame at ss_cold (8.7 %).

## Fix

Each half now has a 22 x 22 um MIM (1.0 pF) from Y (top plate) to X, drawn right of its shunt
device. The layout script draws it, and LVS matches 80 devices. On the extracted core
(`signoff sim` of the squarer's benches at each corner, and of channel_ms at the three
corners, on the netlists of commit 2429dc6):

| figure | tt | ss_cold | ff_hot | ff_cold_rc_low |
|---|---|---|---|---|
| FVF phase margin, worst of six, deg | 64.6 | 69.8 | 60.3 | 52.1 |
| bandwidth from y, MHz | 8.7 | 11.8 | 6.2 | 13.8 |
| square-law error, % FS | 0.80 | 1.20 | 0.66 | 0.77 |
| mean-square match, % (pending row) | 9.6 | 7.2 | 8.0 | |

The cost is y bandwidth: it was 10.8, 21.2 and 7.0 MHz before, and the row asks for at
least 5 at ss_cold. The mean-square match row keeps its figures. The sine's lowest frame falls,
though: 61 against 63 at tt and 55 against 59 at ff_hot, while its highest frame stays the same.
`make crossings` was run on 2429dc6, and every row is met at the six crossings. The FVF
loops read 55.7 to 73.8 degrees there, and the y bandwidth falls to 5.77 MHz at ss, 85 C,
1.62 V (the bandwidth row is set at ss_cold).
