# FVF phase margin with low resistors and capacitors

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
