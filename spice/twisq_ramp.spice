* twisq_ramp: overdrive replica, x common mode, ramp current and reset

* The block with MA's gate (GA) as a port of its own, so that the loops testbench can open
* the replica loop there. twisq_ramp ties GA to NB.
.subckt twisq_ramp_core VDD VSS VOV VBP RANGE_SEL RAMP_RST VCMX VREF RAMP CLK NB GA
* VBP is not connected inside. The replica sets every current of this block.

* overdrive replica
* MB is the diode and MA the copy. With MA as the diode the loop gain at the operating point
* would be gm_b/gm_a = 2 and the loop would run to the rail. This way round it is 1/2.
* MB's body is tied to its own source because it sits in deep n-well, so VOV adds no body effect.
* W=7 keeps VCMX within 3 mV of the squarer's 27 um unit at MB's current density at every
* corner (ramp_op, 1.2 mV at tt and 2.1 mV at ss_cold). W=1 read 22 to 37 mV high from
* narrow-width V_t. W=6.5 read 2.7 mV at ss_cold, too close to the limit to keep.
XMA NA GA VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMB1 NB NB VOV VOV sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMB2 NB NB VOV VOV sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMB3 NB NB VOV VOV sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMB4 NB NB VOV VOV sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* 1:1 pfet mirror, lvt cascodes biased from the mirror gate
* The lvt cascode shares the main device's gate, so the main device keeps about
* V_SG - V_SG,lvt (0.5 V or more) across it. A pfet_01v8 cascode would need its own
* bias and more headroom than 1.62 V leaves at the slow corner.
* Four W=16 units a side hold the first cut's current density at about 10 uA (at W=8 the
* mirror ran out of headroom at ss_cold and I_rep fell by a third). The VCMX branch is one
* unit of the same size, so its quarter ratio is exact.
XPA1 XA NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA2 XA NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA3 XA NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA4 XA NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPAC1 NA NA XA VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPAC2 NA NA XA VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPAC3 NA NA XA VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPAC4 NA NA XA VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPB1 XB NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPB2 XB NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPB3 XB NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPB4 XB NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPBC1 NB NA XB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPBC2 NB NA XB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPBC3 NB NA XB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPBC4 NB NA XB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* PS keeps ST high until NB rises, and MS1 then pulls the mirror gate down.
XPS ST VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 ST NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1 NA ST VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* x common mode
* One diode of MB's size on one mirror unit, a quarter of I_rep, runs at MB's current
* density, so its overdrive is VOV. Four diodes at I_rep would draw 3/4 I_rep more.
XPX XX NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPXC VCMX NA XX VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMX VCMX VCMX VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 5 pF decoupling only: VCMX is still about 23 kOhm at 1 MHz (ramp_op), so the source buffers it
XCX VCMX VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* unit bias, referenced to a switched capacitor
* The ramp current must follow K VOV^2 R C, so that the code depends on ratios alone (R_L over
* R_REF, C_r over C_S) and on the replica, whose K VOV^2 tracks the squarer. VH is a quarter of
* I_rep across R_REF. C_S, switched at CLK, draws C_S f VH from node N, and the error amplifier
* sets NU so that 32 unit pfets (PS) feed N that current and R_N's. Each ramp unit is one more
* such pfet.

* VH, a quarter of I_rep across R_REF
* VH runs from 0.29 V (ff_hot) to 0.52 V (ss_cold). At twice that the PS cascodes left the loop
* no headroom at ss_cold, and an nfet pair would have none at ff_hot, so the pair is pfet.
XPR XR NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPRC VH NA XR VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRREF VH VSS VSS sky130_fd_pr__res_high_po_0p35 l=150

* non-overlapping phases from CLK
XIC1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIC1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPH1 CLKB PH2D VSS VSS VDD VDD PH1 sky130_fd_sc_hd__nor2_1
XPH2 CLK PH1D VSS VSS VDD VDD PH2 sky130_fd_sc_hd__nor2_1
XPD1B PH1 VSS VSS VDD VDD PH1D sky130_fd_sc_hd__buf_1
XPD2B PH2 VSS VSS VDD VDD PH2D sky130_fd_sc_hd__buf_1

* switched capacitor, about 0.17 pF, sized with R_N so that 100 mV DC reads 120 or more at ss and
* -20 C with resistors and capacitors low (ss_rc_low), which puts 70.7 mV DC near 72 at tt
* S1 is the wider switch because it closes with its source at VH (0.52 V at ss_cold). Both
* settle C_S well inside a phase and stay near minimum to keep their channel charge small.
XS1 N PH1 SC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 SC PH2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS SC VSS sky130_fd_pr__cap_mim_m3_1 w=9.0 l=9.0

* R_N carries about 20 % of N's current and holds N at VH while CLK stands still, so the loop
* starts near its operating point and settles within 2 % in 2.25 to 5.25 us (ramp_ref). In a
* first cut without it, G started at the rail and slewed CG for 15 us. R_N's share does not
* follow C, which leaves about a fifth of the R C spread in the code.
XRN N VSS VSS sky130_fd_pr__res_high_po_0p35 l=789
* C_N with R_N and C_S puts the pole of N near the zero of RZ and CG
XCN N VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* 32 source units into N, with one cascode at the units' width per unit (32 x 2 um)
XPS1 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS3 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS4 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS5 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS6 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS7 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS8 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS9 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS10 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS11 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS12 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS13 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS14 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS15 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS16 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS17 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS18 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS19 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS20 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS21 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS22 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS23 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS24 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS25 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS26 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS27 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS28 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS29 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS30 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS31 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS32 XS0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSC N NU XS0 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* error amplifier, degenerated pfet pair on VH and N, nfet mirror
* The 200 kOhm source resistors cut the pair's gm by about four, so CG can be small enough
* to slew in under a microsecond on the 1.3 uA tail. RZ's zero sits on the pole of N, which
* leaves 64 to 71 degrees at 130 to 230 kHz with C_S taken as its average resistor. With the
* clock stopped the zero no longer meets that pole and only about 20 degrees are left, so the
* block must not be run without CLK.
XET TAIL NA VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRDA TAIL SA VSS sky130_fd_pr__res_high_po_0p35 l=200
XRDB TAIL SB VSS sky130_fd_pr__res_high_po_0p35 l=200
XEA EA VH SA TAIL sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XEB G N SB TAIL sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The mirror's V_t mismatch reaches N multiplied by its gm over the degenerated pair's (about
* 5 in weak inversion), so it has the pair's area. At W=2 L=4 a hand estimate gave about 10 mV
* sigma at the input, 2.6 % of the ramp current. Degenerating it or running it in strong
* inversion lifted EA above VH + |V_t| at ff_hot (about 0.65 V), which cut the pair off.
XENA EA EA VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XENB G EA VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRZ G GZ VSS sky130_fd_pr__res_high_po_0p35 l=73
XCG GZ VSS sky130_fd_pr__cap_mim_m3_1 w=67 l=67

* NU from G: MN sinks the current of 32 diode units
* MN at W=8, L=2 carries that current (2 to 4 uA) with its gate well inside G's range.
* RS is small because G must stay below N plus the pair's |V_t| (about 0.6 V at ff_hot).
XMN NU G SN VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS SN VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XPD1 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD4 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD5 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD6 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD7 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD8 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD9 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD10 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD11 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD12 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD13 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD14 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD15 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD16 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD17 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD18 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD19 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD20 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD21 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD22 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD23 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD24 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD25 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD26 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD27 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD28 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD29 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD30 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD31 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD32 XU0 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDC NU NU XU0 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* ramp units
* Unit 1 always feeds RAMP, units 2-4 feed RAMP on the wide range and are steered into VREF on
* the narrow one. VREF is the dump, so an off switch sits at V_GS near -VREF. The steering
* switches are near-minimum (W=0.42, L=0.5) because they carry under 0.1 uA and a longer L
* keeps their off leakage low at 85 C.
XPU1 XU1 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU1C YU1 NU XU1 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSON1 YU1 VDD RAMP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSOFF1 YU1 VSS VREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 XU2 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU2C YU2 NU XU2 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSON2 YU2 WIDE RAMP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSOFF2 YU2 RANGE_SEL VREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU3 XU3 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3C YU3 NU XU3 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSON3 YU3 WIDE RAMP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSOFF3 YU3 RANGE_SEL VREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU4 XU4 NU VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4C YU4 NU XU4 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSON4 YU4 WIDE RAMP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSOFF4 YU4 RANGE_SEL VREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* range select inverter
XIWN WIDE RANGE_SEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIWP WIDE RANGE_SEL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ramp capacitor, 16.3 pF, the code follows C_r over C_S
* C_r sits between RAMP and VREF, so the reset shorts its charge locally and VREF only ever
* carries the constant unit current. Bottom plate on VREF.
* Both tops put two comparator pair Bs on RAMP and VREF (the channel a dummy beside its own), so
* C_r is centred for two loads. Each adds about 0.73 pF at tt. A side of 90.25 um in place of 92
* keeps the channel's ramp slope where one load and 92 um had it. At 90 um the range bench read
* the slopes 0.6 % steep, because the second load also doubles the charge that each reset dumps
* from RAMP's gates into VREF.
XCR RAMP VREF sky130_fd_pr__cap_mim_m3_1 w=90.25 l=90.25

* reset switch and half-size dummy
* L=0.15 keeps the channel charge small, W=2 settles 17 pF to VREF within the 250 ns reset at ss_cold
XMRS RAMP RAMP_RST VREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD RAMP RSTB RAMP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRN RSTB RAMP_RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRP RSTB RAMP_RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference divider, 0.275 VDD plus the unit current times 240 kOhm
XRV1 VDD VREF VSS sky130_fd_pr__res_high_po_0p35 l=937
XRV2 VREF VSS VSS sky130_fd_pr__res_high_po_0p35 l=355
* 1.8 pF decoupling on the divider output, which the reset switch and the steered units draw from
XCV VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends twisq_ramp_core

.subckt twisq_ramp VDD VSS VOV VBP RANGE_SEL RAMP_RST VCMX VREF RAMP CLK
XCORE VDD VSS VOV VBP RANGE_SEL RAMP_RST VCMX VREF RAMP CLK NB NB twisq_ramp_core
.ends twisq_ramp
