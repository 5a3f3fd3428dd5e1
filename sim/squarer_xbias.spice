* x common-mode stand-in shared by the squarer benches (VOV, VCMX)
* x common mode, stand-in for the ramp's overdrive replica: the gates of M_a (source at
* VSS) and M_b (4 W_a, source and body at VOV) are driven until their currents match, so
* Vov_a = 2 VOV, and the VCMX diode (M1's L) runs at a quarter of M_a's current density
* VOV is 0.2 V, not 0.15 V: it opens the FVF y window at ss_cold
.param vov_set=0.2
VOV vov 0 {vov_set}
VSA vdd sa 0
VSB vdd sb 0
XMA sa ra 0 0 sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMB sb ra vov vov sky130_fd_pr__nfet_01v8 L=12 W=192 nf=1 ad=55.68 as=55.68 pd=384.6 ps=384.6
BRA ra 0 V = 0.7 - 1e6*(i(VSB) - i(VSA))
FX vdd vcmx VSA 0.25
XMX vcmx vcmx 0 0 sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
