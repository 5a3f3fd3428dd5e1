* twisq_channel: one detector channel, analog blocks, interface cells and logic
.include spice/twisq_logic.spice
.subckt twisq_channel VDDA VDDD VSS INP INN VOV VCMX CLK RST_N RANGE
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID CODE_RANGE

* bias and signal path
XBIAS VDDA VSS VCMY VC VBP VBN twisq_bias
XIN INP INN YP YN YDCP YDCN VSS twisq_input
XYSH VDDA VSS INP INN YDCP YDCN VCMY VBN twisq_yshift
XSQ VDDA VSS INP INN YP YN VC OUTP OUTN twisq_squarer
XFILT OUTP OUTN FILTP FILTN VSS twisq_filter

* converter
XRAMP VDDA VSS VOV VBP RANGE_SEL_A RAMP_RST_A VCMX VREF RAMP CLK_A twisq_ramp
XCMP VDDA VSS FILTP FILTN RAMP VREF VBP CMP_A twisq_comparator

* dummy pair B, so that RAMP and VREF carry the pair's load and one ramp cell serves both tops
XLOAD VDDA VSS RAMP VREF VBP twisq_rampload

* digital interface, kit cells on the logic supply
XCMPINV CMP_A VSS VSS VDDD VDDD CMP_D sky130_fd_sc_hd__inv_1
XRSTBUF RAMP_RST_D VSS VSS VDDD VDDD RAMP_RST_A sky130_fd_sc_hd__buf_2
XSELBUF RANGE_SEL_D VSS VSS VDDD VDDD RANGE_SEL_A sky130_fd_sc_hd__buf_2
XCLKBUF CLK VSS VSS VDDD VDDD CLK_A sky130_fd_sc_hd__buf_2

* conversion control
XCTRL VDDD VSS CLK RST_N CMP_D RANGE RAMP_RST_D RANGE_SEL_D
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID CODE_RANGE twisq_logic

* wire loads, all estimates until the channel is drawn
CW_XP INP VSS 40f
CW_XN INN VSS 40f
CW_YP YP VSS 40f
CW_YN YN VSS 40f
CW_YDCP YDCP VSS 20f
CW_YDCN YDCN VSS 20f
CW_OUTP OUTP VSS 30f
CW_OUTN OUTN VSS 30f
CW_FILTP FILTP VSS 20f
CW_FILTN FILTN VSS 20f
CW_VC VC VSS 50f
CW_VCMY VCMY VSS 20f
CW_RAMP RAMP VSS 20f
CW_VREF VREF VSS 20f
CW_CMP CMP_A VSS 5f
CW_RST RAMP_RST_A VSS 10f
CW_SEL RANGE_SEL_A VSS 10f
CW_CLK CLK_A VSS 10f
.ends twisq_channel
