# Ramp current referenced to a switched capacitor

With the ramp current copied straight from the overdrive replica, the code goes as R_L C_r / VOV^2.
The replica cancels K but nothing cancelled R_L (res_high_po) or C_r (MIM), and the corners move
both the same way. For 100 mV DC the unclamped code was about 128 at ss_cold, 102 at tt and 79 at
ff_hot (channel_dc, before the y path carried DC). The row dc_full_scale asks for at least 120 at
ff_hot while the 1 MHz sine must stay at or under 90 at ss_cold, which needs a full-scale spread
under 1.5 to 1. The R C product alone gave 1.6.

## Fix

The unit pfets are now set by a loop. A quarter of I_rep flows in R_REF, and its top VH is the
reference. C_S, switched at the 32 MHz conversion clock through non-overlapping phases, draws
C_S f VH from node N. A degenerated pfet pair compares N with VH and drives MN, which sets the
diode of the units (NU), so that 32 units feed N exactly what C_S and R_N take. The ramp current
then goes as K VOV^2 R_REF C_S f, and the code as (R_L / R_REF) times (C_r / C_S), which are ratios
of like devices. R_N takes about 20 % of N's current (30 % at first, see below), and that part follows R but not C.

Channel at the 1 MHz sine, 100 mV peak, four frames (channel bench, squarer extracted): 62 to 65 at
tt, 65 to 67 at ss_cold, 53 to 69 at ff_hot. The wide spread at ff_hot is the filter's 2 MHz ripple
(about +-18 % of the filtered level there) sampled at the comparator's trip, not a drift: the ramp's
slope stayed within 0.5 % from frame to frame in the same run. 100 mV DC reads 127 at all three
corners (channel_dc), and 123 at ff, -20 C and 1.98 V (crossings).

## Failures on the way

- The first cut compared N with the whole of VX (0.58 to 1.04 V) on an nfet pair with a 0.3 uA
  tail and a 10 pF C_G. The operating point has no clock, so C_S draws nothing, N floats up and G
  sits at the rail. From there G slewed for about 15 us before any unit current flowed (settle
  bench, tt). The fix is R_N, which holds N at the reference while CLK stands still, so G starts
  near its working level.
- At ss_cold, VX = 1.04 V left the source cascodes no room: the loop drove NU down to 0.37 V,
  which pushed the cascode's drain limit (NU plus its |V_t|) below VX, and the loop latched with N
  at 0.80 V. Taking the reference at VX/2 fixes that, but an nfet pair has no headroom at 0.29 V
  (ff_hot), so the pair became pfet_01v8_lvt with 200 kOhm source resistors.
- A compact short-L diode for NU (to lower the gate load on NU) does not share the long units'
  V_GS, so MN had to sink several times the unit bank's current and G ran out of range. The diode
  went back to 32 long units.
- A 2.6 uA tail (W=16) sped the start at tt but raised the overshoot at ff_hot from 9 % to 16 %
  and lengthened its settling, so the tail stayed at W=8.
- The review of this revision found the error amplifier's mirror (W=2, L=4) multiplying its V_t
  mismatch by about 3.6 into N (2.6 % sigma of the ramp current). Degenerating the mirror with
  200 kOhm, or a long strong-inversion mirror, lifted its node above VH + |V_t| at ff_hot, so the
  pair ran in triode and N sat 10 to 74 mV off VH. The mirror is now W=4, L=8, undegenerated, and N
  sits within 0.5 mV of VH at every corner.
- The review also found the upper resistor of the old two-resistor reference string doing nothing
  but taking headroom from the reference source at ss_cold. It was removed.

## Stability and start-up

ngspice has no periodic analysis, so the loop gain was taken with C_S replaced by its average
resistor 1/(C_S f) in a scratch copy of the block (not a committed bench): 64 degrees at 200 kHz
(tt), 68 at 230 kHz (ss_cold), 71 at 130 kHz (ff_hot). With the clock stopped only about 20 degrees
are left, so the block must not be run without CLK. The committed row is ramp_ref, a transient
from the first clock edge of the real block: the unit current, in 8-clock averages, stays within
2 % of its final value after 3.25 us (tt), 2.0 us (ss_cold) and 4.75 us (ff_hot), with overshoots
of 7.7 %, 2.3 % and 6.1 %.

## R_N's share at ss, -20 C with resistors and capacitors low

With R_N at 30 % of N's current, 100 mV DC read 116 at the crossing ss_rc_low (ss, -20 C, 1.62 V,
resistors and capacitors low) against at least 120, after the VCMY clamp had been raised
(channel_dc, squarer extracted). The code there goes as R C / (0.7 R C + 0.3) in units of its typical
value, because the R_N part of the current follows neither R nor C while the squarer's output and
C_r do. R_N is now 789 squares (20 %), and C_S is 9.0 x 9.0 um so that the code sits 1.8 % higher
than before at tt. channel_dc at ss_rc_low reads 124, and ramp_ref settles in 3.5, 2.25 and
5.25 us at tt, ss_cold and ff_hot (3.25, 2.0 and 4.75 before). A 12 % share (R_N 1446 squares)
settled in 7.25 us at ff_hot, because the clock's start then changes N's load by more.
