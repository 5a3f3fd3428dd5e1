# Squarer: both DFVFs need the same y sense

Each DFVF adds `Kp·d^2 + 2·sqrt(Kp·I)·d` to its output, where d is M5's gate less M6's gate and
I is the current of its input nfet. The difference of the two outputs is a square only when d
has the same sign relative to V in both DFVFs, so the Kp·d^2 terms cancel and
`OUTP - OUTN = 2·R_L·sqrt(Kn·Kp)·V^2`. Wiring each DFVF's y in opposite phase to its own x gives
d1 = -d2, and the difference becomes linear in V. So only one DFVF can have its y in opposite
phase to its x. In the other one, node X follows `V/2·(1 + Vov_p/Vov_n)` and M7 swings over a wide
current range. Both halves now take YP on M5 and YN on M6.

The op bench (squarer_op, schematic) shows it. With the first sizing (VOV = 0.15 V, Vov_p about
0.32 V) at tt, with bench sources for VCMY (0 V) and VC (0.55 V), X1 moved from 1.235 V to 1.554 V over -100 to +100 mV and M7 went from 31 uA to
192 uA (0.73 to 4.5 times I_q), while X2 moved by 120 mV. With the present sizing (VOV = 0.2 V)
X1 moves from 1.361 V to 1.600 V and M7 goes from 31 uA to 170 uA. M7 and M10 are therefore wide
(4 x 120 um, L = 0.5 um) and reach weak inversion at their low-current end. The square law does
not need them in strong inversion, so squarer_op prints their overdrive apart (shunt_vov_min_mv).
