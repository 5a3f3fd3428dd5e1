# Ramp reset settling

With a reset switch of W = 1 um, L = 0.15 um, the 250 ns reset at ss_cold left RAMP - VREF
0.25 mV above its value after a long reset on the wide range (range bench, ss_cold), so about
six time constants of R_on·C_r. The switch is now W = 2 um with a W = 1 um dummy, and the same
run reads 5 uV. The switch is off with V_GS near -VREF during the ramp, because both of its
terminals sit at VREF or above, so its width costs no leakage.
