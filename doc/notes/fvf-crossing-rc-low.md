# FVF phase margin at the crossings

At ss, -20 C and 1.62 V with the resistors and capacitors low (crossing ss_rc_low) the fvf bench
read 48.7 degrees in the second DFVF at zero input, against at least 50, once the VCMY clamp had
been raised (extracted core). The low MIM corner shrinks C_Y, while R_Z (l = 2 um, about 0.7 kOhm)
left the zero near 7.5 MHz, too high to give back the phase lost at that corner.

R_Z is now l = 2.75 um in the schematic and in the layout script. The fvf bench (extracted core)
reads 61.1 (tt), 62.7 (ss_cold) and 57.7 degrees (ff_hot), and 51.3 at ss_rc_low, 51.8 at ff,
-20 C, 1.98 V and 65.3 at ff, 85 C, 1.62 V. A longer R_Z (l = 3.5 um) gave 51.9 at ss_rc_low but
46.9 at ff, -20 C, 1.98 V, where the shunt device's gm is highest and the zero's resistance then
lets the next pole through.

The first run at l = 2.75 um simulated a stale resistor cell. Magic took a device cell of the same
generated name from build/layout in place of the new one, so the extracted netlist kept l = 3.5 um
and every figure repeated. `make layout` now empties that folder first.

## The YP coupling leg

The first `make crossings` run after the mends above read 48.2 degrees in DFVF1 at +100 mV, ff,
-20 C and 1.98 V (crossing ff_cold_high_vdd, extracted core), and every other row at the six
crossings was met. The mends had been tried on a branch without the halved YP coupling leg
(50 pF and 13.9 pF, the first attempt of the mean-square match note), and the two met only on
main. Node X of each FVF follows YP, and the M5 gates couple it back to YP. With half the leg,
YP is twice as soft above the loop's crossover (10.9 MHz in that case), and the phase it gives
back is lost from the loop. A scratch copy of the same commit with the 100 pF and 28.4 pF leg
read 53.5 degrees for that case and 51.8 worst (DFVF2 at -100 mV), as in the runs above.

The YP leg is back to 100 pF and 28.4 pF. The row mean_square_match keeps its worst corner:
channel_ms reads 8.22 % at tt, 5.80 % at ss_cold and 8.0 % at ff_hot on the scratch copy with the
full leg, against 8.2, 4.3 and 8.0 % with the halved leg (the clean-clone CI run of the revision
before). `make crossings` was run again with the full leg, and doc/crossings.md is that run.
