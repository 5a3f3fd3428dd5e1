# Dummy pair B on the channel's ramp, and C_r for two loads

The pair shares one twisq_ramp between its two comparators, so RAMP and VREF carry two pair Bs
there. The channel now carries the same load: twisq_rampload is a copy of the comparator's pair B
(four W=100, L=3 nfet_05v0_nvt units on RAMP and four on VREF, their cascodes and 30 kOhm loads)
with its own 10 uA tail and NB diode from VBP. A native gate's charge follows its inversion level,
so the dummy runs at the comparator's tail current rather than standing in as a fixed capacitor.
Its pair B steers with RAMP - VREF exactly as the comparator's does, because pair B's currents
depend on RAMP and VREF alone. The dummy draws about 12.5 uA (its tail and its diode), about
23 uW at 1.8 V.

## Centring C_r

A scratch deck (not committed) ran five copies of the ramp at tt on one clock, on the wide range,
and took the slope of RAMP - VREF from 0.5 to 3.5 us after the first release:

| C_r side, um | loads | slope, mV/us |
|---|---|---|
| 92 | comparator | 18.46 |
| 92 | comparator and dummy | 17.73 |
| 89.8 | comparator and dummy | 18.55 |
| 90.1 | comparator and dummy | 18.43 |
| 90.4 | comparator and dummy | 18.32 |

The second load slows the ramp by 3.9 %, so one pair B is about 0.73 pF at tt, and the table
puts the side at 90.0 um. The range bench then read slopes of 18.57 and 4.617 mV/us at 90 um
(commit 7220adc) against 18.45 and 4.599 before the dummy (commit b1f2b37), 0.64 % and 0.39 %
steep, both `signoff sim` runs at tt. The scratch deck measured the first ramp after a long reset,
but the range bench measures a ramp that follows another one. At each reset RAMP, still at the
ramp's end, is shorted to VREF, and the charge on RAMP's gate loads lifts VREF by a few mV. VREF
then decays through its divider during the next ramp and pulls current out of RAMP's capacitance
to ground into C_r, which steepens the ramp. The dummy doubles that charge. A side of 90.25 um
brings the range bench's slopes to 18.48 and 4.594 mV/us, 0.13 % above and 0.12 % below their
values before the dummy, and the gains to 1.721 and 6.930 codes/mV against 1.722 and 6.925 (`signoff
sim` of range at tt on the netlists of commit dd5a1fb). On the same netlists the range ratio
reads 4.027, 4.020 and 4.035 at tt, ss_cold and ff_hot.

On those netlists the whole channel's 1 MHz sine of 100 mV peak reads 62 in its worst frame (62 to
65) at tt and at ss_cold, against 63 in the clean-clone CI run of 8c54073, and 100 mV DC reads 127
at both corners (`signoff sim` of channel and channel_dc, nominal runs, extracted core). The
power bench was not run again, so the dummy's 23 uW is the design figure.
