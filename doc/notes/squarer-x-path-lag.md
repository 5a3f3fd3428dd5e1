# Squarer: lag of the direct x path

In each DFVF the x signal reaches the output twice: through M2 directly and through M1, the FVF
loop and M6. Only the second path waits for the loop, so at 1 MHz the linear x terms no longer
cancel. With a 1 MHz, 100 mV-peak sine on both inputs, xpath read a 1 MHz component at the squarer
output of 66.8 % of full scale at tt (65.6 % at ss_cold, 75.3 % at ff_hot), and bw read an x-input
bandwidth (f3db_x_mhz) of 0.81 MHz with a 16.7 dB peak. The filter passes about 0.11 of it, which
moved the channel code with the input phase.

The M2 gates of each half now take XG through a res_high_po of 6.7 kOhm (W = 0.69 um, L = 12 um).
With the 8 pF or so of the four M2 gates it sets a pole near 3 MHz, which matches the FVF path's lag
at tt. No DC flows in it, so its mismatch adds no offset. An AC scan of the length (x driven, y at
zero) put the optimum at L = 12 um at tt, L = 10 um at ss_cold and above 16 um at ff_hot, because the
resistor and the loop move in opposite directions over the corners. The 1 MHz component now reads
7.8 % (tt), 18.6 % (ss_cold) and 22.2 % (ff_hot), and f3db_x_mhz 2.08, 1.34 and 1.99 MHz.
Over four frames at tt the channel bench read codes 57 to 73 before and 65 to 69 after. sqlaw and
fvf read the same as before, f3db_mhz fell by 1 to 2 % (10.39 MHz at ss_cold), and the 30-sample
offset run at tt reads 2.65 % at 3 sigma (2.71 % before), all on the schematic.

Cascodes on M2 and M3 were not chosen. Their source pole would need about 20 pF at each cascode
source and a gate bias that the half has no port for, and M3 has only 57 mV of saturation margin
at ss_cold (sqlaw) to give up.
