* twisq_input: y-side coupling, C_c in band and R_b from the level shifter below it
.subckt twisq_input INP INN YP YN DCP DCN VSS

* The two legs are sized apart because the squarer loads them apart. Node X of each FVF
* follows YP, so the M5 gates on YP are bootstrapped (about 0.5 pF), while the M6 gates on YN
* see X move against them (about 46 pF at 1 MHz with x driven, tt). Each leg's divider is set
* to k_DC = 7/9 of the level shifter, so y has no in-band common mode.

* YP: MIM only, so k holds over the corners
* 100 pF and 28.4 pF keep this leg's crossover near 200 Hz, well below the shifter's bandwidth,
* and keep YP stiff at the FVF loops' crossover: X drives YP through the M5 gates, and with half
* this leg (50 pF, 13.9 pF) DFVF1 read 48.2 deg at ff, -20 C, 1.98 V (the FVF margin note).
XCCP YP INP sky130_fd_pr__cap_mim_m3_1 w=224 l=224
XCXP YP VSS sky130_fd_pr__cap_mim_m3_1 w=119 l=119

* YN: 200 pF, so the gate share of the total is about 18 %
* MIM moves by 11 % at ss_cold and ff_hot, the gate load by a few percent, so a smaller C_c
* moves k further. A larger one takes more of the 1 MHz input from the 500 Ohm source leg.
XCCN YN INN sky130_fd_pr__cap_mim_m3_1 w=316 l=316
XCXN YN VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* bias resistors to the shifter outputs, about 6 MOhm
* The crossovers sit near 100 and 200 Hz, well below the shifter's bandwidth, so y stays flat there.
XRBP YP DCP VSS sky130_fd_pr__res_high_po_0p35 l=5400
XRBN YN DCN VSS sky130_fd_pr__res_high_po_0p35 l=5400
.ends twisq_input
