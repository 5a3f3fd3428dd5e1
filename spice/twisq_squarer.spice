* twisq_squarer: four-quadrant FVF multiplier core, both inputs on the signal

* One DFVF with its two input nfets and its load. The M7 gate (G7) is a port so that
* the fvf testbench can open the loop at node Y; the core ties G7 to Y. In the second
* instance M1, M2, M5, M6, M7 stand for M4, M3, M8, M9, M10.
.subckt twisq_squarer_half VDD VSS XG YA YB VC OUT Y G7

* input pair, four units a device for the common-centroid quad
* L=12 W=4x27: Vov 0.2 V at about 41 uA (VOV = 0.2 V), 1300 um2 a device for offset
XM1A Y XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM1B Y XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM1C Y XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM1D Y XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM2A OUT XD VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM2B OUT XD VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM2C OUT XD VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM2D OUT XD VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* x-path lag, 6.7 kOhm into the M2 gates (about 8 pF), so the direct path lags like the
* FVF path through M1 and M6 at tt. No DC flows here, so its mismatch adds no offset.
XRX XG XD VSS sky130_fd_pr__res_high_po_0p69 l=12

* FVF pair, Vov about 0.23 V at I_q, 2170 um2 a device for offset (this pair set most of it)
* wells on X to keep the body effect out of the y window
XM5A Y YA X X sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM5B Y YA X X sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM5C Y YA X X sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM5D Y YA X X sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM6A OUT YB X X sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM6B OUT YB X X sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM6C OUT YB X X sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM6D OUT YB X X sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* shunt device
* The y inputs of both DFVFs must move the same way for the product to be V^2, so in the
* DFVF whose y follows its x the M7 current spans about 0.75 to 4.2 I_q and X moves by
* 0.24 V over the sweep. M7 is wide to keep the y window open at ss_cold, and it runs in
* weak inversion at its low end, which the square law does not need.
XM7A X G7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XM7B X G7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XM7C X G7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XM7D X G7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6

* Miller capacitor across M7, 22 x 22 um MIM (1.0 pF), top plate on Y. The gain from Y to X
* is gm7 / gm_X, which grows with M7's current, so CM weighs most where the loop is fastest:
* the high-current end of the sweep with the fast process at -20 C. It also splits the
* node-X pole from Y. 1.5 pF gave more margin but one code less in the 1 MHz sine's highest
* frame at ss_cold (mean-square match 8.7 % against 7.2).
XCM Y X sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* loop compensation, 16 MIM units of 30 x 30 um (29 pF), with CM for PM >= 50 degrees at ff,
* -20 C, 1.98 V with R and C low. 20 units there without CM slowed the low-current end of the
* loop, which sets the squarer's response at 1 MHz (mean-square match 13.7 % at tt).
* RZ, about 1 kOhm, puts a zero near 5.5 MHz. It gives back the phase that the FVF pair's
* gate capacitance on X takes from the loop. At l=2 the margin read 48.7 degrees at ss, -20 C
* with resistors and capacitors low, and at l=3.5 it read 46.9 at ff, -20 C and 1.98 V.
XRZ Y YZ VSS sky130_fd_pr__res_high_po_1p41 l=2.75
XCY1 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY2 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY3 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY4 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY5 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY6 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY7 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY8 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY9 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY10 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY11 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY12 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY13 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY14 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY15 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY16 YZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* load to the shared node, 7.0 kOhm at tt, FS about 0.1 V
XRL OUT VC VSS sky130_fd_pr__res_high_po_1p41 l=29
.ends twisq_squarer_half

* Both halves take YP on M5 and YN on M6, so OUTP - OUTN = 2 R_L sqrt(Kn Kp) V^2.
.subckt twisq_squarer VDD VSS XP XN YP YN VC OUTP OUTN
XD1 VDD VSS XP YP YN VC OUTP Y1 Y1 twisq_squarer_half
XD2 VDD VSS XN YP YN VC OUTN Y2 Y2 twisq_squarer_half
.ends twisq_squarer
