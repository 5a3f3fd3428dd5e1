* twisq_squarer: four-quadrant FVF multiplier core, both inputs on the signal

* One DFVF with its two input nfets and its load. The M7 gate (G7) is a port of its own
* so that the fvf bench can break the loop at node Y; the core ties G7 to Y.
.subckt twisq_squarer_half VDD VSS XG YA YB VC OUT Y G7

* input pair, four units a device for the common-centroid quad
XM1A Y XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM1B Y XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM1C Y XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM1D Y XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2A OUT XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2B OUT XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2C OUT XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2D OUT XG VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* FVF pair, wells on X to keep the body effect out of the y window
XM5A Y YA X X sky130_fd_pr__pfet_01v8 L=8 W=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
XM5B Y YA X X sky130_fd_pr__pfet_01v8 L=8 W=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
XM6A OUT YB X X sky130_fd_pr__pfet_01v8 L=8 W=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
XM6B OUT YB X X sky130_fd_pr__pfet_01v8 L=8 W=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58

* shunt device
XM7A X G7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM7B X G7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM7C X G7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM7D X G7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* loop compensation
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=90 l=90

* load to the shared node
XRL OUT VC VSS sky130_fd_pr__res_high_po_1p41 l=35

* wire and well loads, estimates until the core is drawn
CWX X VSS 400f
CWY Y VSS 30f
.ends twisq_squarer_half

.subckt twisq_squarer VDD VSS XP XN YP YN VC OUTP OUTN
XD1 VDD VSS XP YP YN VC OUTP Y1 Y1 twisq_squarer_half
XD2 VDD VSS XN YP YN VC OUTN Y2 Y2 twisq_squarer_half
.ends twisq_squarer
