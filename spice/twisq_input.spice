* twisq_input: y-side AC coupling, biased at VCMY
.subckt twisq_input INP INN YP YN VCMY VSS

* coupling caps, bottom plate on the driven side to keep the y gates light
XCCP YP INP sky130_fd_pr__cap_mim_m3_1 w=140 l=140
XCCN YN INN sky130_fd_pr__cap_mim_m3_1 w=140 l=140

* bias resistors, about 500 kOhm: with 40 pF the high-pass sits near 8 kHz
XRBP YP VCMY VSS sky130_fd_pr__res_high_po_0p35 l=538
XRBN YN VCMY VSS sky130_fd_pr__res_high_po_0p35 l=538
.ends twisq_input
