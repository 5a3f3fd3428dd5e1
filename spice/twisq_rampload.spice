* twisq_rampload: dummy of the comparator's pair B, so that every top loads RAMP and VREF as the pair does
.subckt twisq_rampload VDD VSS RAMP VREF VBP

* bias, 2.5 uA from VBP into its own diode, as in the comparator
* A gate line of its own keeps this tail off the comparator's NB.
XPB0 NB VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* tail, 10 uA, the comparator's pair B tail
* A native gate's charge follows its inversion level, so the tail current sets the load.
XTB SB NB VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=400 nf=1 ad=116 as=116 pd=800.58 ps=800.58

* pair B, four W=100 native units a side as in the comparator
XMB1A XB1 VREF SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB1B XB1 VREF SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB1C XB1 VREF SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB1D XB1 VREF SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB2A XB2 RAMP SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB2B XB2 RAMP SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB2C XB2 RAMP SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB2D XB2 RAMP SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* cascodes, gates at VDD
* They hold the pair's drains where the comparator's cascodes do, so the gate-drain charge matches.
XCB1 D1 VDD XB1 VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB2 D2 VDD XB2 VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drain loads, the comparator's 30 kOhm
* With pair B's current alone they drop about 0.15 V, half the comparator's, which leaves the
* cascodes further in saturation and moves nothing at the pair.
XRL1 VDD D1 VSS sky130_fd_pr__res_high_po_2p85 l=263
XRL2 VDD D2 VSS sky130_fd_pr__res_high_po_2p85 l=263
.ends twisq_rampload
