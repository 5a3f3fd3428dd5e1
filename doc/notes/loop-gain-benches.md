# Loop gain of the VC driver and the overdrive replica

Each block whose loop we measure has an inner subcircuit with its loop-closing gate as a port
(twisq_bias_core with the sink gate GCS, twisq_ramp_core with MA's gate GA), and the block ties
that port to its driving node. The loops testbench opens the loop there with a series voltage
probe and a current probe, and `sim/loopgain.ng` runs the double injection for one loop. The fvf
testbench calls the same script for its six cases.

The VC driver was measured at zero input and at both ends of the wide range, with the squarer
and the filter as load (loops, schematic):

| corner | phase margin (deg) | unity gain (MHz) | T at 10 Hz |
|---|---|---|---|
| tt | 59.7 to 100.8 | 4.4 to 18.8 | 3.5 to 74 |
| ss_cold | 54.3 to 73.8 | 8.8 to 16.7 | 0.12 to 120 |
| ff_hot | 64.5 to 86.8 | 10.9 to 21.4 | 6.5 to 41 |

The least margin is at +100 mV, where the squarer pushes the most common-mode current into VC.
At -100 mV and ss_cold the squarer draws current out of VC, the sink is nearly off and the loop
gain is 0.12 at every frequency, so there is no crossing to measure there.

The overdrive replica is a positive-feedback loop. T at 10 Hz is -0.48 (tt), -0.46 (ss_cold)
and -0.48 (ff_hot), and its magnitude only falls with frequency. The loop cannot oscillate, but
it has no unity-gain crossing, so the phase margin row has no figure and stays in the pending
list until a gain-margin row takes its place. The script prints the peak gain in that case.
