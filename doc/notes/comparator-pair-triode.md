# Comparator: pair B in triode at ff_hot

The first comparator had nfet_01v8 mirror loads (W = 4, L = 2). At ff_hot the lvt input pairs'
threshold falls to about 0.2 V, so with their gates near 0.55 V their sources sit near 0.78 V while
the load held the drains at 0.66 V. comparator_dc at ff_hot read a pair B saturation margin of
11 mV, a trip slope of 0.906 and a trip error of 10.5 mV at 110 mV. The loads and the second-stage
device are now nfet_01v8_lvt, which lowers the drains. The same bench then read a margin
of 148 mV, a slope of 0.994 and an error of 0.72 mV at ff_hot. With the final loads (W = 12,
L = 3) and twisq_bias, pair A with its common mode at 0.32 V (VC = 0.50 V less 0.18 V) is still
42 mV into triode at ff_hot, so a full-scale 50 kHz common-mode swing at that corner is not
covered yet.
