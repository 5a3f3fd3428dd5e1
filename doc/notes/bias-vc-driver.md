# Bias: VC level and drive

VC was first I_ref times a res_high_po resistor below a plain follower. The beta multiplier's
current goes as 1/(R^2·beta), so that level read 0.42 V at ss_cold, 0.56 V at tt and 0.73 V at
ff_hot (an op testbench of the bias block alone). It now comes from an nfet_01v8_lvt diode (W = 10, L = 4) at
half of I_ref, whose V_GS drifts by about 30 mV over the three corners: VC reads 0.54 V (tt),
0.56 V (ss_cold) and 0.53 V (ff_hot).

The squarer's common-mode current also turned out larger than planned, up to about 110 uA into
VC at ss_cold. A class-A sink of 80 uA let VC rise to 0.72 V at the +100 mV end, which put a 3.5 %
kink into sqlaw at ss_cold. The sink is now driven by a copy of the follower's replica held at a
fixed current (a super source follower), so it grows with the current pushed in. With a 1 MHz,
110 uA sine into VC, VC stays between 0.498 V (ff_hot) and 0.596 V (ss_cold), and |Z| at 5 MHz is
290 ohm (tt), 455 ohm (ss_cold) and 187 ohm (ff_hot).
