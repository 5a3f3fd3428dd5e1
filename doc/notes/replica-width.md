# Overdrive replica: device width

The replica (MA, MB1 to MB4) and the VCMX diode were nfet_01v8 of W = 1 um, and their
narrow-width threshold put VCMX above what the squarer's own 27 um unit needs. ramp_op now
compares VCMX with a bench copy of that unit fed at MB's current density (vcmx_err_mv). We swept
the width in a scratch copy of the block with the final mirror:

| W (um) | tt (mV) | ss_cold (mV) | ff_hot (mV) | I_rep at tt (uA) |
|---|---|---|---|---|
| 1 | 29.2 | 36.7 | 22.2 | 1.29 |
| 5 | 4.8 | 6.7 | 2.7 | 7.4 |
| 6 | 2.5 | 3.8 | 1.1 | 8.9 |
| 6.5 | 1.6 | 2.7 | 0.5 | 9.7 |
| 7 | 0.9 | 1.8 | 0.0 | 10.5 |

We took W = 7 um, because 6.5 um sits 0.3 mV inside the 3 mV limit at ss_cold, which is about
what two benches of the same circuit differ by. ramp_op reads 1.18, 2.05 and 0.30 mV at tt,
ss_cold and ff_hot.

Three things went wrong on the way.

- With the mirror left at W = 8 um, the eightfold current ran the lvt cascodes out of headroom at
  ss_cold, and I_rep read 8.5 uA where the wider mirror gives 12.8 uA. The mirror is now four
  W = 16 um units a side, at the first cut's current density.
- VCMX was first fed from one W = 16 um pfet against W = 64 um devices on the other side. That
  branch carried 3.2 % more than a quarter of I_rep and VCMX read 3.4 mV higher (4.3 mV at tt).
  It is now one unit of the mirror, and the error fell to 1.2 mV.
- MU at W = 7 um needs a division of about 130 to keep the unit current. Ten W = 7 um devices in
  series gave I_rep/11.0 at tt, I_rep/10.4 at ss_cold and I_rep/11.5 at ff_hot, so the ramp moved
  by up to 13 % against the first cut. MU stays a W = 1 um device on NB. Its current follows the
  first cut's W = 1 um replica over the corners, and fifteen unit pfets with L = 11.95 um put the
  narrow unit current at 80.37, 91.40 and 69.92 nA against 80.36, 92.25 and 69.41 nA before.

The replica block draws 26.9 uA at tt (ramp_op), against 7.3 uA with the W = 1 um devices. The
VCMX diode runs at a quarter of I_rep, which saves about 7.8 uA against four diodes at I_rep.
