* twisq_comparator: differential-difference comparator, CMP high while INP-INN > RAMP-VREF
.subckt twisq_comparator VDD VSS INP INN RAMP VREF VBP CMP

* bias, 2.5 uA per copy of VBP
* Every tail below is a ratio of these two diodes at the same L=8, so the stage currents track.
* The input tails get a gate line of their own (NB). On a shared line the output stages'
* switching reached pair B's tail and RAMP through the tails' gate-drain capacitance.
XPB0 NB VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPB1 NC VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* input tails, 10 uA each
* Weak inversion keeps V_dsat near 60 mV, so pair A's tail stays saturated down to an input
* common mode of 0.32 V. The two tails' current ratio sets the trip slope, hence the large area.
XTA SA NB VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=400 nf=1 ad=116 as=116 pd=800.58 ps=800.58
XTB SB NB VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=400 nf=1 ad=116 as=116 pd=800.58 ps=800.58

* pair A on the filtered squarer outputs, pair B on RAMP against VREF
* Native devices: 6 mV um of threshold mismatch against 10.9 for pfet_01v8_lvt, and a third of
* its gate capacitance per area, so 1200 um^2 a device (0.17 mV) loads RAMP with about 0.7 pF.
* Their threshold of about 0.15 V, body effect included, leaves the tails room at an input
* common mode of 0.32 V.
* Each device is four W=100 instances because the model's bins end at W=100.
XMA1A XA1 INP SA VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMA1B XA1 INP SA VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMA1C XA1 INP SA VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMA1D XA1 INP SA VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMA2A XA2 INN SA VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMA2B XA2 INN SA VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMA2C XA2 INN SA VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMA2D XA2 INN SA VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB1A XB1 VREF SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB1B XB1 VREF SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB1C XB1 VREF SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB1D XB1 VREF SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB2A XB2 RAMP SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB2B XB2 RAMP SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB2C XB2 RAMP SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMB2D XB2 RAMP SB VSS sky130_fd_pr__nfet_05v0_nvt L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* cascodes, gates at VDD
* Each pair has its own, so pair A's drains stay still while the ramp moves the current of
* pair B. Otherwise pair A's gate-drain capacitance couples the swing of the shared drains
* into the high-impedance filter outputs during the ramp.
XCA1 D1 VDD XA1 VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA2 D2 VDD XA2 VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB1 D1 VDD XB1 VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB2 D2 VDD XB2 VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first stage loads, about 30 kOhm
* The drop of about 0.3 V stays below the cascodes' V_GS at every corner. Resistor loads add
* no threshold mismatch, and their own mismatch is small at 750 um^2 each.
XRL1 VDD D1 VSS sky130_fd_pr__res_high_po_2p85 l=263
XRL2 VDD D2 VSS sky130_fd_pr__res_high_po_2p85 l=263

* second stage, 5 uA, resistor loads of about 140 kOhm
* 80 um^2 a device keeps its offset near 0.1 mV at the input after the first stage's gain.
XT2 S2 NC VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XM21 E1 D1 S2 VSS sky130_fd_pr__nfet_01v8 L=10 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM22 E2 D2 S2 VSS sky130_fd_pr__nfet_01v8 L=10 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR21 VDD E1 VSS sky130_fd_pr__res_high_po_0p69 l=300
XR22 VDD E2 VSS sky130_fd_pr__res_high_po_0p69 l=300

* third stage, 5 uA, the same loads
* Its offset is divided by the gain of the two stages ahead, so 8 um^2 devices do, and their
* small gates keep the stage fast.
XT3 S3 NC VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XM31 F1 E1 S3 VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM32 F2 E2 S3 VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR31 VDD F1 VSS sky130_fd_pr__res_high_po_0p69 l=300
XR32 VDD F2 VSS sky130_fd_pr__res_high_po_0p69 l=300

* fourth stage, 2.5 uA, differential to single-ended
* The first three stages give a gain near 66 from RAMP (comp_noise), so small devices do here
* too. The lvt mirror needs less V_SG, which leaves O4 more room at 1.62 V.
XT4 S4 NC VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM41 O4 F1 S4 VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM42 N4 F2 S4 VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP41 O4 N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP42 N4 N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-source stage
* XP5 copies the mirror and XN5 sinks the mirror's own 1.25 uA, so O5 trips with the fourth
* stage balanced. Any other sink current shows up as a systematic offset.
XP5 O5 O4 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5 O5 NC VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* output inverter, near-minimum, since it drives one logic gate
XION CMP O5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIOP CMP O5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends twisq_comparator
