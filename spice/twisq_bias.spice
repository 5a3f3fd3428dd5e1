* twisq_bias: beta-multiplier reference with start-up, VC follower, VCMY window tracker
.subckt twisq_bias VDD VSS VCMY VC VBP VBN

* beta multiplier, resistor on the pfet side to keep both branches inside 1.62 V at ss_cold
* (one pfet diode and one nfet drain in each branch); I_ref about 10 uA a branch
XMP1 NBP NBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2A NBN NBP SR SR sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2B NBN NBP SR SR sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2C NBN NBP SR SR sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2D NBN NBP SR SR sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRB VDD SR VSS sky130_fd_pr__res_high_po_1p41 l=44
XMN1 NBP NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 NBN NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up: KICK stays high while NBN is low and pulls NBP into NBN
XMS1 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 KICK NBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 NBP KICK NBN VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN: the contract's nfet diode (W=1 L=2) at 10 uA
XMBN1 VBN NBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP: the contract's pfet diode (W=2 L=2) at 10 uA
XMBP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 VBP NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VC reference: an nfet_01v8_lvt diode at 0.5 uA/um, where its V_GS stays within
* about 10 mV of 0.55 V over the three corners (Vt and overdrive drift cancel),
* with a 1/22 replica of the follower on top
XMC1 VCG NBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCR VCG VCG VCREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCD VCREF VCREF VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VC follower, class A: eleven 10 uA units keep 1.3 x the squarer's 60 uA common-mode
* peak at ss_cold, where I_ref falls to about 7.3 uA
XMCF VDD VCG VC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=110 nf=1 ad=31.9 as=31.9 pd=220.6 ps=220.6
XMCS1 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS2 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS3 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS4 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS5 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS6 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS7 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS8 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS9 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS10 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCS11 VC NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VCMY: replica of M5 (L=8, current density of 1.78 I_q) below VDD, then a fixed drop
* of M7's V_dsat, half the y swing and 0.1 V across R_Y. The drop current is
* 0.55 V over a resistor of the same kind (XMYA, R_A), so the drop holds over corners.
* The sink enters triode when the level would fall below VSS, which clamps VCMY there.
XMYA YP1 VCG YS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRA YS VSS VSS sky130_fd_pr__res_high_po_0p35 l=105
XMYP YP1 YP1 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYQ YN1 YP1 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYN YN1 YN1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMY1 YA YA VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRY YA VCMY VSS sky130_fd_pr__res_high_po_0p35 l=62
XMY2 VCMY YN1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends twisq_bias
