# Bias: VCMY clamp at ss and -20 C

At ss, 1.62 V and -20 C the y window tracker in twisq_bias wants a VCMY below VSS, so its clamp
sets the level. The clamp was XMY2 alone, in triode, and it held VCMY at 40.6 mV with the
resistors high (ss_cold), 35.9 mV with them typical (ss_cold_rc_typ) and 31.3 mV with them low
(ss_rc_low), all from bias_op. The level shifter puts the low y leg 39 mV below VCMY at 100 mV
of input, so at the two lower levels that leg had to reach VSS. sqlaw read 5.8 % at
ss_cold_rc_typ and 11.4 % at ss_rc_low, and channel_dc read 113 and 91 (make crossings, before
this change).

The tracker's own level is far below the clamp there. With XMY2 and its mirror diode moved onto
a -0.4 V rail in a scratch copy of the bias block, VCMY reads -66, -93 and -130 mV at the three
corners above (op). The clamp was simply too low, and it fell further with more current in the
mirror, because the mirror gate then drives XMY2 harder.

The window above leaves room. With VCMY forced from a bench source in a copy of the sqlaw deck
(extracted core), sqlaw at 40, 55, 70 and 90 mV read 1.50, 1.16, 1.36 and 2.35 % at
ss_cold_rc_typ, 1.57, 1.19, 1.40 and 2.38 % at ss_rc_low, and 1.39, 1.07, 1.28 and 2.27 % at
ss_cold. The error is least between 55 and 70 mV at all three.

A resistor XRS of about 8 kOhm now sits between VCMY and XMY2's drain. It carries XMY2's
current, so while XMY2 is in saturation VCMY does not move, and in the clamp its drop adds to
XMY2's V_DS. Its drop goes as VCREF times a ratio of like resistors. bias_op now reads VCMY of
65.8 mV (ss_cold), 61.2 mV (ss_cold_rc_typ) and 56.0 mV (ss_rc_low). Because XMY2 works near the
edge of saturation at every corner, the level also rises at the other corners, from 171 to 177
mV at tt, from 103 to 119 mV at ff_hot_low_vdd and from 73 to 97 mV at ss_hot_low_vdd.

With the new clamp, sqlaw reads 1.22 % at ss_cold_rc_typ and 1.20 % at both ss_rc_low and
ss_cold, and channel_dc reads 126 at ss_cold_rc_typ and 116 at ss_rc_low.

Two figures at ss_rc_low still miss. channel_dc reads 116 against at least 120. Its y path is at
its best there (sqlaw's full scale of 75.8 mV equals the best of the forced sweep), and the
deficit comes from a full scale about 14 % below ss_cold_rc_typ's, which the ramp does not make
up at that corner. The FVF phase margin reads 48.7 degrees against at least 50, at zero input in
the second DFVF, and it is only partly a VCMY effect. The forced-VCMY copy of the fvf deck at
ss_rc_low read 48.7, 49.7, 51.5 and 58.3 degrees there at 56, 80, 100 and 130 mV. A clamp high
enough for 50 degrees there (about 85 mV) would sit near 95 mV with the resistors high, above
the 90 mV at which sqlaw already reads 2.27 %, so the clamp stays near 60 mV and the margin is
left to the squarer's compensation.
