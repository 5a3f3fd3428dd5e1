* twisq_filter: two-section RC low-pass a leg, about 200 kHz overall with R_L
.subckt twisq_filter INP INN OUTP OUTN VSS

* first section, driven by the 6 kOhm R_L
XR1P INP MIDP VSS sky130_fd_pr__res_high_po_0p69 l=114
XR1N INN MIDN VSS sky130_fd_pr__res_high_po_0p69 l=114
XC1P1 MIDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P2 MIDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P3 MIDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P4 MIDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N1 MIDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N2 MIDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N3 MIDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N4 MIDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* second section, high R so it barely loads the first
XR2P MIDP OUTP VSS sky130_fd_pr__res_high_po_0p69 l=424
XR2N MIDN OUTN VSS sky130_fd_pr__res_high_po_0p69 l=424
XC2P1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2P2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2N1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2N2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends twisq_filter
