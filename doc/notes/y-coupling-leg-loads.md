# y coupling: the two legs see different gate loads

The in-band y gain is set by the coupling divider of each leg, and the DC gain by the level
shifter's resistor ratio (k_DC = 7/9). When the FVF pair of the squarer went to 2170 um2 a
device, the first cut's coupling (100 pF and 17 pF on each leg) gave k = 0.713 at 1 MHz against
k_DC = 0.777, and yflat read 7.4 % (tt), 5.7 % (ss_cold) and 9.2 % (ff_hot).

Measured in the yflat configuration (x driven by the same input), the two y inputs are loaded
very differently. Node X of each FVF follows YP, so the M5 gates on YP are bootstrapped and load
it with about 0.5 pF, while the M6 gates on YN see X move against them, about 46 pF at 1 MHz
(tt, schematic). A symmetric divider cannot match both legs to k_DC, and it leaves a y common
mode in band.

Each leg is now sized on its own. YP has 50 pF with 13.9 pF to VSS, a MIM-only ratio that holds
over the corners (100 pF and 28.4 pF at first, halved later to lighten the input's load, see the
mean-square match note). YN has 200 pF with 9.8 pF to VSS, so the gate share of its total is about
18 %. MIM moves by +11 % at ss_cold and -11 % at ff_hot while the gate load moves by a few
percent, and that share sets how far k moves. A larger C_c on YN would hold k tighter but takes
more of the 1 MHz signal from the 500 Ohm source leg, which the channel's mean-square match pays
for. With the first YP leg, yflat read 0.17 % (tt), 0.59 % (ss_cold) and 0.73 % (ff_hot), and DC against 1 MHz
-0.05 %, -1.03 % and +0.93 % (dc_err_pct of the same runs, with the squarer's extracted core and
the other blocks as schematics).

The sizes hold only for the squarer's present FVF pair. If its gate area changes, yflat shows it
at once, and the YN leg is re-sized first.

yflat also failed to find its operating point at ss_cold while the ramp ran free with CLK held
at 0. The bench now holds the ramp in reset, as the squarer benches do.
