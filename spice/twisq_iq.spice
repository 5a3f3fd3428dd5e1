* twisq_iq: matched I/Q pair, two signal paths and comparators on one bias, ramp and control
.include spice/twisq_logic_iq.spice
.subckt twisq_iq VDDA VDDD VSS INP_I INN_I INP_Q INN_Q VOV VCMX CLK RST_N RANGE
+ CODE_I0 CODE_I1 CODE_I2 CODE_I3 CODE_I4 CODE_I5 CODE_I6
+ CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3 CODE_Q4 CODE_Q5 CODE_Q6 VALID CODE_RANGE

* shared bias
XBIAS VDDA VSS VCMY VC VBP VBN twisq_bias

* I signal path
XIN_I INP_I INN_I YP_I YN_I YDCP_I YDCN_I VSS twisq_input
XYSH_I VDDA VSS INP_I INN_I YDCP_I YDCN_I VCMY VBN twisq_yshift
XSQ_I VDDA VSS INP_I INN_I YP_I YN_I VC OUTP_I OUTN_I twisq_squarer
XFILT_I OUTP_I OUTN_I FILTP_I FILTN_I VSS twisq_filter

* Q signal path
XIN_Q INP_Q INN_Q YP_Q YN_Q YDCP_Q YDCN_Q VSS twisq_input
XYSH_Q VDDA VSS INP_Q INN_Q YDCP_Q YDCN_Q VCMY VBN twisq_yshift
XSQ_Q VDDA VSS INP_Q INN_Q YP_Q YN_Q VC OUTP_Q OUTN_Q twisq_squarer
XFILT_Q OUTP_Q OUTN_Q FILTP_Q FILTN_Q VSS twisq_filter

* converter, one ramp for both comparators
XRAMP VDDA VSS VOV VBP RANGE_SEL_A RAMP_RST_A VCMX VREF RAMP CLK_A twisq_ramp
XCMP_I VDDA VSS FILTP_I FILTN_I RAMP VREF VBP CMP_I_A twisq_comparator
XCMP_Q VDDA VSS FILTP_Q FILTN_Q RAMP VREF VBP CMP_Q_A twisq_comparator

* digital interface, kit cells on the logic supply
XCMPINV_I CMP_I_A VSS VSS VDDD VDDD CMP_I_D sky130_fd_sc_hd__inv_1
XCMPINV_Q CMP_Q_A VSS VSS VDDD VDDD CMP_Q_D sky130_fd_sc_hd__inv_1
XRSTBUF RAMP_RST_D VSS VSS VDDD VDDD RAMP_RST_A sky130_fd_sc_hd__buf_2
XSELBUF RANGE_SEL_D VSS VSS VDDD VDDD RANGE_SEL_A sky130_fd_sc_hd__buf_2
XCLKBUF CLK VSS VSS VDDD VDDD CLK_A sky130_fd_sc_hd__buf_2

* conversion control
XCTRL VDDD VSS CLK RST_N CMP_I_D CMP_Q_D RANGE RAMP_RST_D RANGE_SEL_D
+ CODE_I0 CODE_I1 CODE_I2 CODE_I3 CODE_I4 CODE_I5 CODE_I6
+ CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3 CODE_Q4 CODE_Q5 CODE_Q6 VALID CODE_RANGE twisq_logic_iq

* wire loads, estimates as in the channel, one set a channel and one for the shared nets
CW_XP_I INP_I VSS 40f
CW_XN_I INN_I VSS 40f
CW_YP_I YP_I VSS 40f
CW_YN_I YN_I VSS 40f
CW_YDCP_I YDCP_I VSS 20f
CW_YDCN_I YDCN_I VSS 20f
CW_OUTP_I OUTP_I VSS 30f
CW_OUTN_I OUTN_I VSS 30f
CW_FILTP_I FILTP_I VSS 20f
CW_FILTN_I FILTN_I VSS 20f
CW_CMP_I CMP_I_A VSS 5f
CW_XP_Q INP_Q VSS 40f
CW_XN_Q INN_Q VSS 40f
CW_YP_Q YP_Q VSS 40f
CW_YN_Q YN_Q VSS 40f
CW_YDCP_Q YDCP_Q VSS 20f
CW_YDCN_Q YDCN_Q VSS 20f
CW_OUTP_Q OUTP_Q VSS 30f
CW_OUTN_Q OUTN_Q VSS 30f
CW_FILTP_Q FILTP_Q VSS 20f
CW_FILTN_Q FILTN_Q VSS 20f
CW_CMP_Q CMP_Q_A VSS 5f
CW_VC VC VSS 50f
CW_VCMY VCMY VSS 20f
CW_RAMP RAMP VSS 20f
CW_VREF VREF VSS 20f
CW_RST RAMP_RST_A VSS 10f
CW_SEL RANGE_SEL_A VSS 10f
CW_CLK CLK_A VSS 10f
.ends twisq_iq
