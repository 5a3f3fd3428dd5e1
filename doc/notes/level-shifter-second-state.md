# Level shifter: a second operating point at ss_cold

At ss_cold the operating point of the shifter with twisq_input, the squarer and the filter fell
back to a transient one at +100, -30 and -100 mV of input (3 of 10 levels from -100 to +100 mV,
1 kOhm source), and so did the whole channel's at +100 mV. The transient operating point leaves
R_b and the coupling capacitors (about 2 ms) far from settled, so the y gates read up to 140 mV
away from the shifter outputs (both legs together).

Two things were behind it. With the outputs high, R_f lifts the pair's gates until the lvt pair
cuts off at 1.62 V, and then nothing pulls D1 and D2 up, so the outputs stay high. With only the
leaks below added, an operating point started from that state stayed there (outputs at 1.48 V).
And while the solver searched, NB could fall until M3 and its cascode were both off, and at -20
C the node between them floated.

Half a unit of pfet current now goes into D1 and D2, and the common-mode tail carries the same
extra current so that the loads still match the NB diode (the outputs settle within 0.4 mV of
VCMY at the three corners). About 5 MOhm from each cascode node to VSS keeps those nodes
defined. All ten levels now converge at tt, ss_cold and ff_hot, a start from the high state
returns to the right one, and the channel's operating point at ss_cold with 100 mV DC converges
directly. The leaks cost some gain. loops reads a differential T of 421 at ss_cold against 600
without them, and a DC sweep of the shifter, twisq_input and the squarer at ss_cold gives k_DC =
0.769 at 100 mV (1.1 % low, with the low leg 2 mV above VSS).
