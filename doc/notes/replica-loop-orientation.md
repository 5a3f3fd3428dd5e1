# Overdrive replica: which device is the diode

With MA as the nfet diode and MB (four times as wide, source and body at VOV) as its copy, the
replica's loop gain at the operating point is gm_b/gm_a = 4·VOV/(2·VOV) = 2. That point is
unstable, and the loop either stays off or runs to the rail. In a scratch start-up transient
(1 us supply ramp, all nodes at 0) this orientation settled at 11.5 uA at tt (4.8 uA at ss_cold,
18 uA at ff_hot) instead of 0.73 uA. We made MB the diode and MA the copy. The equilibrium is the
same (Vov_a = 2·VOV, I_rep = 4·K_a·VOV^2), the loop gain becomes 1/2, and in subthreshold it is
above 1, so the off state is not stable either. The same transient now settles at 0.727 uA (tt),
0.836 uA (ss_cold) and 0.625 uA (ff_hot) within 5 us, and ramp_op prints I_rep/(K_a·VOV^2) of
3.99, 3.92 and 3.98 at those corners. A start-up branch (PS, MS1, MS2) is kept all the same.
