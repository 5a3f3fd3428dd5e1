# Squarer: y window closed at ss_cold

With VOV = 0.15 V and Vov_p about 0.32 V, the same-phase DFVF needs
`V_y <= VDD - V_SD7 - |V_tp| - Vov_p·(1 + V/(2·VOV)) - V/2` at +100 mV. At ss_cold
(VDD = 1.62 V, |V_tp| = 1.14 V for L = 8 um) that bound falls below VSS, where VCMY cannot go.
sqlaw at ss_cold read 2.3 % with a bench VCMY of -0.1 V, 10 % at -0.05 V and no square at all at
0 V. With VCMY from twisq_bias, bw read 0.94 MHz there and fvf found no unity-gain crossing.

We raised VOV to 0.2 V and widened the FVF pair for a Vov_p of about 0.23 V. This cuts the largest
M5 overdrive at tt from 0.44 V to 0.32 V, and the least copy overdrive is 77 mV at tt (67 mV at
ff_hot). M7 went from 4 x 30 um to 4 x 120 um to lower its V_SD, and R_L was shortened so that
the larger common-mode swing keeps M3 in saturation at ss_cold. With VCMY from twisq_bias, sqlaw
now reads 0.97 % (tt), 1.10 % (ss_cold) and 0.77 % (ff_hot), all on the schematic. A
pfet_01v8_lvt pair would also open the window, but its V_t mismatch (10.89 mV·um against 5.86)
would need about three times the area for the same offset, which costs bandwidth.
