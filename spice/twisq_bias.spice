* twisq_bias: beta-multiplier reference, VC driver and the y window tracker (VCMY)

* The block with the VC sink's gate (GCS) as a port of its own, so that the loops testbench
* can open the VC driver's loop there. twisq_bias ties GCS to VCD.
.subckt twisq_bias_core VDD VSS VCMY VC VBP VBN VCD GCS

* beta multiplier, I_ref about 10 uA a branch (XMN2 carries it)
* The resistor sits on the pfet side so that each branch stacks one diode and one drain,
* which fits in 1.62 V at ss_cold.
XMP1 NBP NBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2A NBN NBP SR SR sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2B NBN NBP SR SR sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2C NBN NBP SR SR sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2D NBN NBP SR SR sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRB VDD SR VSS sky130_fd_pr__res_high_po_1p41 l=44
XMN1 NBP NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 NBN NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up, KICK is high only while NBN is low
XMS1 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 KICK NBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 NBP KICK NBN VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN reference diode, 10 uA
XMBN1 VBN NBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP reference diode, 10 uA
* At ss_cold this diode needs V_SG = 1.59 V, so XMBP2 is in triode there.
XMBP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 VBP NBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VC reference. At 0.5 uA/um the V_GS of this nfet_01v8_lvt diode stays within 30 mV of
* 0.55 V over the three corners (the drifts of V_t and overdrive cancel), and a 1/8
* replica of the follower sits on top of it.
XMC1 VCG NBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCR VCG VCG VCREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCD VCREF VCREF VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VC driver
* The squarer pushes up to about 110 uA of common-mode current into VC at ss_cold (and
* draws about 70 uA), more than a class-A sink can take. XMCT copies the replica at a fixed 5 uA from VC, and its drain (VCD)
* drives the sink XMCS, so the sink grows with the current pushed into VC. XCD sets the
* dominant pole of this local loop.
XMCF VDD VCG VC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCB VCD NBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCT VCD VCG VC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCS VC GCS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD VCD VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCV VC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* VCMY: the y window's upper edge less 0.1 V
* XMY1 copies M5 at its largest current density, and XRY drops a further 0.23 V (M7's
* V_SD, half the y swing and the 0.1 V). The drop current is VCREF over XRA, a resistor
* of the same kind, so the drop holds over the corners. At ss and -20 C the level would fall
* below VSS, and XMY2 enters triode. XRS then holds VCMY near 60 mV, so the low shifter output
* (VCMY less 39 mV at 100 mV of input) keeps clear of VSS.
XMYA YP1 VCG YS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRA YS VSS VSS sky130_fd_pr__res_high_po_0p35 l=105
XMYP YP1 YP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYQ YN1 YP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYN YN1 YN1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMY1 YA YA VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRY YA VCMY VSS sky130_fd_pr__res_high_po_0p35 l=45
* About 8 kOhm, which sets the clamp at 56 to 66 mV over resistor corners at ss and -20 C
* and leaves sqlaw near its best there. Its drop is a ratio of like resistors times VCREF.
XRS VCMY YD VSS sky130_fd_pr__res_high_po_0p35 l=8
XMY2 YD YN1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends twisq_bias_core

.subckt twisq_bias VDD VSS VCMY VC VBP VBN
XCORE VDD VSS VCMY VC VBP VBN VCD VCD twisq_bias_core
.ends twisq_bias
