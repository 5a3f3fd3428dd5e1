sqlaw: squarer DC transfer over the wide range, filter as load

VDD vdd 0 {vdd}

* y common mode and load node
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias

* x common mode from the overdrive replica, ramp in reset on the wide range
VOV vov 0 0.2
VSEL rsel 0 0
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp rsel rrst vcmx vref ramp twisq_ramp

* differential source, 500 Ohm a leg on both inputs
* x common mode follows VCMX through a bench buffer, so no current is drawn from VCMX
VIN vin 0 0
ECM cm 0 vcmx 0 1
BXP xps 0 V = v(cm) + v(vin)/2
BXN xns 0 V = v(cm) - v(vin)/2
BYP yps 0 V = v(vcmy) + v(vin)/2
BYN yns 0 V = v(vcmy) - v(vin)/2
RXP xps xp 500
RXN xns xn 500
RYP yps yp 500
RYN yns yn 500

XSQ vdd 0 xp xn yp yn vc outp outn twisq_squarer
XFILT outp outn filtp filtn 0 twisq_filter

* wire loads as in the channel
CWXP xp 0 40f
CWXN xn 0 40f
CWYP yp 0 40f
CWYN yn 0 40f
CWOP outp 0 30f
CWON outn 0 30f

.control
save outp outn vin
+ @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vgs] @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vth] @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vgs] @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vth] @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vgs] @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vth] @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vgs] @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vth] @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vdsat]
dc VIN -0.1 0.1 0.005
let vod = v(outp) - v(outn)
write sqlaw.raw vod

* the parabola fit and error_pct come from the post script (twisq.post.sqlaw)

* overdrive and saturation margin over the sweep, in mV (unit A of each device)
let vov_m1 = 1000*vecmin(@m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vth])
let sat_m1 = 1000*vecmin(@m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
let vov_m2 = 1000*vecmin(@m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vth])
let sat_m2 = 1000*vecmin(@m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
let vov_m3 = 1000*vecmin(@m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vth])
let sat_m3 = 1000*vecmin(@m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
let vov_m4 = 1000*vecmin(@m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vth])
let sat_m4 = 1000*vecmin(@m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
let vov_m5 = 1000*vecmin(@m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vth])
let sat_m5 = 1000*vecmin(@m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vdsat])
let vov_m6 = 1000*vecmin(@m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vth])
let sat_m6 = 1000*vecmin(@m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vdsat])
let vov_m7 = 1000*vecmin(@m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vth])
let sat_m7 = 1000*vecmin(@m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vdsat])
let vov_m8 = 1000*vecmin(@m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vth])
let sat_m8 = 1000*vecmin(@m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vdsat])
let vov_m9 = 1000*vecmin(@m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vth])
let sat_m9 = 1000*vecmin(@m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vdsat])
let vov_m10 = 1000*vecmin(@m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vth])
let sat_m10 = 1000*vecmin(@m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vdsat])

* the shunt devices M7 and M10 reach weak inversion at their low-current end, which the
* square law does not need, so their overdrive is printed apart
let vov_min_mv = min(min(min(min(min(min(min(vov_m1, vov_m2), vov_m3), vov_m4), vov_m5), vov_m6), vov_m8), vov_m9)
let shunt_vov_min_mv = min(vov_m7, vov_m10)
let vsat_min_mv = min(min(min(min(min(min(min(min(min(sat_m1, sat_m2), sat_m3), sat_m4), sat_m5), sat_m6), sat_m7), sat_m8), sat_m9), sat_m10)
echo "vov_min_mv = $&vov_min_mv"
echo "shunt_vov_min_mv = $&shunt_vov_min_mv"
echo "vsat_min_mv = $&vsat_min_mv"

* per device, for the design notes
echo "m1: vov $&vov_m1 mV, sat $&sat_m1 mV"
echo "m2: vov $&vov_m2 mV, sat $&sat_m2 mV"
echo "m3: vov $&vov_m3 mV, sat $&sat_m3 mV"
echo "m4: vov $&vov_m4 mV, sat $&sat_m4 mV"
echo "m5: vov $&vov_m5 mV, sat $&sat_m5 mV"
echo "m6: vov $&vov_m6 mV, sat $&sat_m6 mV"
echo "m7: vov $&vov_m7 mV, sat $&sat_m7 mV"
echo "m8: vov $&vov_m8 mV, sat $&sat_m8 mV"
echo "m9: vov $&vov_m9 mV, sat $&sat_m9 mV"
echo "m10: vov $&vov_m10 mV, sat $&sat_m10 mV"
.endc
.end
