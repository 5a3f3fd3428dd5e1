# Level shifter: common-mode start-up at ff, 85 C and 1.62 V

The startup testbench read the shifter's output common mode 5.77 mV above VCMY 20 us after the
1 us supply ramp at ff_hot_low_vdd (the limit is 5 mV either way). A copy of the deck that keeps
the waveform of the fast ramp showed why. The outputs overshoot to about 0.32 V above VCMY while
the supply comes up, and then settle with a time constant of about 5 us. With the raised VCMY
clamp (see the note on the VCMY clamp), which lifts VCMY at this corner from 103 to 119 mV, the
copy still read 3.8 mV at 20 us.

The common-mode loop was slow there. loops read its unity-gain frequency as 24 kHz (27 kHz with
the raised clamp), against 82 kHz at tt. VCMY is only about 0.1 V at that corner, and the
common-mode amplifier's pfet_01v8_lvt pair, with its body on its own tail node TC, has a |V_t|
of only 0.23 V at 85 C. TC then sat 86 mV above NB, the level of the nfet diode below the pair,
and the pair ran in triode (V_SD of 86 mV against a V_dsat of 0.21 V, from the operating point
of a copy of the sqlaw deck).

The pair's body is now on VDD. Body effect lifts its |V_t| to 0.46 V there, so TC rises by
about 0.12 V and the pair keeps 0.21 V across it. At ss_cold, where TC rises by 0.15 V, the
tail cascode keeps 0.51 V. The loop now crosses over at 84 kHz at ff_hot_low_vdd and at 70 to
133 kHz at the other corners we ran, with at least 81 degrees of margin (loops). startup reads
-0.25 mV at ff_hot_low_vdd, and -0.16, -1.03 and -0.31 mV at tt, ss_cold and ff_hot.
