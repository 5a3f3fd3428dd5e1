* twisq_yshift: low-frequency y level shifter, gain k_DC from INP/INN, output common mode at VCMY

* Two-stage fully differential amplifier with its resistor network. The pair gates (GP, GN)
* and the common-mode sense gate (GCM) are ports, so that a testbench can open the
* differential loop at the summing nodes and the common-mode loop at CM; the block ties them.
.subckt twisq_yshift_core VDD VSS INP INN OUTP OUTN VCMY VBN SP SN GP GN CM GCM

* gain network, R_f/R_in = 7/9 from equal units
* 100 kOhm units give each input leg 900 kOhm, so the 500 Ohm source leg moves k_DC by 0.06 %
* and the leg draws about 0.3 uA through the source.
XRIP1 INP SP1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIP2 SP1 SP2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIP3 SP2 SP3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIP4 SP3 SP4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIP5 SP4 SP5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIP6 SP5 SP6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIP7 SP6 SP7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIP8 SP7 SP8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIP9 SP8 SP VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIN1 INN SN1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIN2 SN1 SN2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIN3 SN2 SN3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIN4 SN3 SN4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIN5 SN4 SN5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIN6 SN5 SN6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIN7 SN6 SN7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIN8 SN7 SN8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRIN9 SN8 SN VSS sky130_fd_pr__res_high_po_0p35 l=100

* Each output feeds back to the summing node of the opposite input. The amplifier inverts,
* so OUTP - OUTN follows INP - INN with the same sign.
XRFP1 OUTN FP1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFP2 FP1 FP2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFP3 FP2 FP3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFP4 FP3 FP4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFP5 FP4 FP5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFP6 FP5 FP6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFP7 FP6 SP VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFN1 OUTP FN1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFN2 FN1 FN2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFN3 FN2 FN3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFN4 FN3 FN4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFN5 FN4 FN5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFN6 FN5 FN6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRFN7 FN6 SN VSS sky130_fd_pr__res_high_po_0p35 l=100

* pfet gate line PG, a low-overdrive diode of four units
* A tail gated from VBP would run at about 0.5 V of overdrive and so near triode at ss_cold.
XNR PG VBN VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG3 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG4 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail cascode bias: four units through a diode at the cascode's current density under XRP
* The tails keep V_SD = I XRP, about 0.3 V at tt.
XNRP VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC VCP VCP VRP VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP VDD VRP VSS sky130_fd_pr__res_high_po_0p35 l=350

* load cascode bias: one unit into a diode at the cascodes' current density over XRC
* M3 and M4 keep V_DS = I XRC, about 0.2 V at tt, and the diode's body effect matches the cascodes'.
XMCB VCN PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN VCN VCN VR VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC VR VSS VSS sky130_fd_pr__res_high_po_0p35 l=900

* input pair, well on the tail, 320 um2 a device for offset
* The pair's sources follow the output common mode through R_f. The tail is cascoded so that
* this path, through the tail's output resistance into the cascoded loads, stays a positive
* loop of gain well below 1. With a plain tail it exceeded 1 at tt and ff_hot, and the
* common-mode loop opened at GCM had a right-half-plane pole.
XMT1 TT PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TT PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TT PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTC T VCP TT VDD sky130_fd_pr__pfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1 D1 GP T T sky130_fd_pr__pfet_01v8_lvt L=16 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 D2 GN T T sky130_fd_pr__pfet_01v8_lvt L=16 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pull-ups, half a unit into each first-stage output
* With the outputs high, R_f lifts the pair's gates until the pair cuts off at ss_cold, and
* nothing else could pull D1 and D2 up to bring the outputs back down. That state was a second
* operating point. The common-mode tail carries the same extra current, so the loads still
* match the diodes that set NB.
XMU1 D1 PG VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 D2 PG VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first-stage loads, gated by the common-mode loop, with cascodes
* At ss_cold the outputs sit at VCMY, about 60 mV, where the output stage gives little gain
* (about 3 at 40 mV), so the first stage must carry the loop gain. Without the cascodes k_DC
* read 0.6 % low there.
* The cascodes are short, which leaves the loads enough output conductance to hold the
* positive loop above in check.
XM3 C1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 C2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3C D1 VCN C1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4C D2 VCN C2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode node leaks, about 5 MOhm, here and on CD and CR below
* While the operating point is searched, NB can fall until M3 and the cascode are both off,
* and at -20 C the cascode node then floats. The channel's operating point at ss_cold fell
* back to a transient one at +-100 mV without them.
XRL1 C1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=4500
XRL2 C2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=4500

* output stage
* M5 and M6 are wide so that the outputs can sit at VCMY, about 60 mV above VSS at ss_cold, and
* the low one 39 mV below that at full scale, while they sink the feedback network's current.
* Their current sources are three gate-line units each.
XM5 OUTP D1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6 OUTN D2 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM8A OUTP PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8B OUTP PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8C OUTP PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9A OUTN PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9B OUTN PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9C OUTN PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation with nulling resistors
* About 4 pF with 100 kOhm leaves 75 to 87 degrees on both loops over the corners (loops).
XRZP D1 ZP VSS sky130_fd_pr__res_high_po_0p35 l=100
XCMP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRZN D2 ZN VSS sky130_fd_pr__res_high_po_0p35 l=100
XCMN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* common-mode sense
* 2 MOhm a side, about three times R_f, so the sense loads the outputs lightly.
XRSP OUTP CM1 VSS sky130_fd_pr__res_high_po_0p35 l=1000
XRSP2 CM1 CM VSS sky130_fd_pr__res_high_po_0p35 l=1000
XRSN OUTN CM2 VSS sky130_fd_pr__res_high_po_0p35 l=1000
XRSN2 CM2 CM VSS sky130_fd_pr__res_high_po_0p35 l=1000

* common-mode amplifier: GCM high cuts the load current, which lowers the outputs
* Its tail is cascoded as the pair's is: the two tails must match for the outputs to settle at VCMY.
XMCT1 TCC PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT2 TCC PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT3 TCC PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCTC TC VCP TCC VDD sky130_fd_pr__pfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the pull-ups' share, uncascoded as they are
XMCT4 TC PG VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT5 TC PG VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pair's body is on VDD, not on TC, so body effect lifts TC by 0.12 to 0.15 V. With VCMY
* near 0.1 V at ff, 85 C and 1.62 V the pair otherwise sat only 86 mV above the NB diode, in
* triode, and the loop crossed over at 27 kHz instead of 84 kHz (loops).
XMC1 NB GCM TC VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 NR VCMY TC VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The diodes are cascoded as M3 and M4 are, so NB gives them the same current at the same V_DS.
XMD CD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDC NB VCN CD VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMR CR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRC NR VCN CR VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRL3 CD VSS VSS sky130_fd_pr__res_high_po_0p35 l=4500
XRL4 CR VSS VSS sky130_fd_pr__res_high_po_0p35 l=4500

* wire loads, estimates until the block is drawn
CWSP SP VSS 20f
CWSN SN VSS 20f
CWD1 D1 VSS 10f
CWD2 D2 VSS 10f
CWCM CM VSS 10f
.ends twisq_yshift_core

.subckt twisq_yshift VDD VSS INP INN OUTP OUTN VCMY VBN
XCORE VDD VSS INP INN OUTP OUTN VCMY VBN SP SN SP SN CM CM twisq_yshift_core
.ends twisq_yshift
