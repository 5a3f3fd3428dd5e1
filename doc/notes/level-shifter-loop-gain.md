# Level shifter: loop gain at ss_cold and the common-mode loop

At ss_cold the shifter's outputs sit at VCMY = 0.04 V, so the output nfets M5 and M6 work with
40 mV across them and give a gain of about 3. The first cut's differential loop gain there was
175, and k_DC read 0.7729 instead of 7/9 (loops and yflat decks at ss_cold, with the ramp of the
last commit). The first stage now carries the gain: its nfet loads are cascoded, biased so that
M3 and M4 keep about 0.2 V (one unit into a diode over XRC). k_DC reads 0.7758 at ss_cold
(yflat).

The cascoded loads moved the outputs' common mode 5 to 8 mV below VCMY (operating point of the
yflat deck), because M3 and M4 no longer ran at the V_DS of the diode that sets NB. The NB and
NR diodes are cascoded the same way.

With the loads cascoded, the common-mode loop opened at GCM read T = -2100 at 10 Hz (tt), -1880
(ss_cold) and -2380 (ff_hot) in loops, so loops printed no phase margin. The loop was stable,
but its opened half had a right-half-plane pole. R_f moves the pair's gates with the output
common mode, the pair's sources follow, and the tail's output resistance turns that into a
common-mode current into the high-impedance first-stage outputs. With cascoded loads that path
became a positive loop of gain above 1. Both tails (the pair's and the common-mode amplifier's,
so that they still match) are now cascoded with about 0.3 V across them, and the load cascodes
are short (L = 0.5 um), which leaves the loads some output conductance. loops now reads T at 10
Hz of 2330/421/2087 (differential) and 3934/1062/5115 (common mode) at tt, ss_cold and ff_hot,
with phase margins of 81.4/86.8/75.5 and 84.5/85.8/83.2 degrees (squarer's extracted core, the
other blocks as schematics).
