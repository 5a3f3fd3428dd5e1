squarer_op: core operating points at both ends of the wide range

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
save outp outn vin xsq.xd1.x xsq.xd2.x xsq.y1 xsq.y2
+ @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vgs] @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vth] @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[id]
+ @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vgs] @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vth] @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[id]
+ @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vgs] @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vth] @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[id]
+ @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vgs] @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vth] @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[id]
+ @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vdsat] @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[id]
+ @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vdsat] @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[id]
+ @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vdsat] @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[id]
+ @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vdsat] @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[id]
+ @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vdsat] @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[id]
+ @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vgs] @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vth] @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vds] @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vdsat] @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[id]
dc VIN -0.1 0.1 0.2

* V_DS - V_dsat and V_GS - V_th (magnitudes for the pfets), mV; current, uA
let sat = 1000*(@m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[vth])
let cur = 4e6*abs(@m.xsq.xd1.xm1a.msky130_fd_pr__nfet_01v8[id])
let m1_sat_mv_neg = sat[0]
echo "m1_sat_mv_neg = $&m1_sat_mv_neg"
let m1_vov_mv_neg = vov[0]
echo "m1_vov_mv_neg = $&m1_vov_mv_neg"
let m1_id_ua_neg = cur[0]
echo "m1_id_ua_neg = $&m1_id_ua_neg"
let m1_sat_mv_pos = sat[1]
echo "m1_sat_mv_pos = $&m1_sat_mv_pos"
let m1_vov_mv_pos = vov[1]
echo "m1_vov_mv_pos = $&m1_vov_mv_pos"
let m1_id_ua_pos = cur[1]
echo "m1_id_ua_pos = $&m1_id_ua_pos"
let sat = 1000*(@m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[vth])
let cur = 4e6*abs(@m.xsq.xd1.xm2a.msky130_fd_pr__nfet_01v8[id])
let m2_sat_mv_neg = sat[0]
echo "m2_sat_mv_neg = $&m2_sat_mv_neg"
let m2_vov_mv_neg = vov[0]
echo "m2_vov_mv_neg = $&m2_vov_mv_neg"
let m2_id_ua_neg = cur[0]
echo "m2_id_ua_neg = $&m2_id_ua_neg"
let m2_sat_mv_pos = sat[1]
echo "m2_sat_mv_pos = $&m2_sat_mv_pos"
let m2_vov_mv_pos = vov[1]
echo "m2_vov_mv_pos = $&m2_vov_mv_pos"
let m2_id_ua_pos = cur[1]
echo "m2_id_ua_pos = $&m2_id_ua_pos"
let sat = 1000*(@m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[vth])
let cur = 4e6*abs(@m.xsq.xd2.xm2a.msky130_fd_pr__nfet_01v8[id])
let m3_sat_mv_neg = sat[0]
echo "m3_sat_mv_neg = $&m3_sat_mv_neg"
let m3_vov_mv_neg = vov[0]
echo "m3_vov_mv_neg = $&m3_vov_mv_neg"
let m3_id_ua_neg = cur[0]
echo "m3_id_ua_neg = $&m3_id_ua_neg"
let m3_sat_mv_pos = sat[1]
echo "m3_sat_mv_pos = $&m3_sat_mv_pos"
let m3_vov_mv_pos = vov[1]
echo "m3_vov_mv_pos = $&m3_vov_mv_pos"
let m3_id_ua_pos = cur[1]
echo "m3_id_ua_pos = $&m3_id_ua_pos"
let sat = 1000*(@m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[vth])
let cur = 4e6*abs(@m.xsq.xd2.xm1a.msky130_fd_pr__nfet_01v8[id])
let m4_sat_mv_neg = sat[0]
echo "m4_sat_mv_neg = $&m4_sat_mv_neg"
let m4_vov_mv_neg = vov[0]
echo "m4_vov_mv_neg = $&m4_vov_mv_neg"
let m4_id_ua_neg = cur[0]
echo "m4_id_ua_neg = $&m4_id_ua_neg"
let m4_sat_mv_pos = sat[1]
echo "m4_sat_mv_pos = $&m4_sat_mv_pos"
let m4_vov_mv_pos = vov[1]
echo "m4_vov_mv_pos = $&m4_vov_mv_pos"
let m4_id_ua_pos = cur[1]
echo "m4_id_ua_pos = $&m4_id_ua_pos"
let sat = 1000*(@m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[vth])
let cur = 2e6*abs(@m.xsq.xd1.xm5a.msky130_fd_pr__pfet_01v8[id])
let m5_sat_mv_neg = sat[0]
echo "m5_sat_mv_neg = $&m5_sat_mv_neg"
let m5_vov_mv_neg = vov[0]
echo "m5_vov_mv_neg = $&m5_vov_mv_neg"
let m5_id_ua_neg = cur[0]
echo "m5_id_ua_neg = $&m5_id_ua_neg"
let m5_sat_mv_pos = sat[1]
echo "m5_sat_mv_pos = $&m5_sat_mv_pos"
let m5_vov_mv_pos = vov[1]
echo "m5_vov_mv_pos = $&m5_vov_mv_pos"
let m5_id_ua_pos = cur[1]
echo "m5_id_ua_pos = $&m5_id_ua_pos"
let sat = 1000*(@m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[vth])
let cur = 2e6*abs(@m.xsq.xd1.xm6a.msky130_fd_pr__pfet_01v8[id])
let m6_sat_mv_neg = sat[0]
echo "m6_sat_mv_neg = $&m6_sat_mv_neg"
let m6_vov_mv_neg = vov[0]
echo "m6_vov_mv_neg = $&m6_vov_mv_neg"
let m6_id_ua_neg = cur[0]
echo "m6_id_ua_neg = $&m6_id_ua_neg"
let m6_sat_mv_pos = sat[1]
echo "m6_sat_mv_pos = $&m6_sat_mv_pos"
let m6_vov_mv_pos = vov[1]
echo "m6_vov_mv_pos = $&m6_vov_mv_pos"
let m6_id_ua_pos = cur[1]
echo "m6_id_ua_pos = $&m6_id_ua_pos"
let sat = 1000*(@m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[vth])
let cur = 4e6*abs(@m.xsq.xd1.xm7a.msky130_fd_pr__pfet_01v8[id])
let m7_sat_mv_neg = sat[0]
echo "m7_sat_mv_neg = $&m7_sat_mv_neg"
let m7_vov_mv_neg = vov[0]
echo "m7_vov_mv_neg = $&m7_vov_mv_neg"
let m7_id_ua_neg = cur[0]
echo "m7_id_ua_neg = $&m7_id_ua_neg"
let m7_sat_mv_pos = sat[1]
echo "m7_sat_mv_pos = $&m7_sat_mv_pos"
let m7_vov_mv_pos = vov[1]
echo "m7_vov_mv_pos = $&m7_vov_mv_pos"
let m7_id_ua_pos = cur[1]
echo "m7_id_ua_pos = $&m7_id_ua_pos"
let sat = 1000*(@m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[vth])
let cur = 2e6*abs(@m.xsq.xd2.xm5a.msky130_fd_pr__pfet_01v8[id])
let m8_sat_mv_neg = sat[0]
echo "m8_sat_mv_neg = $&m8_sat_mv_neg"
let m8_vov_mv_neg = vov[0]
echo "m8_vov_mv_neg = $&m8_vov_mv_neg"
let m8_id_ua_neg = cur[0]
echo "m8_id_ua_neg = $&m8_id_ua_neg"
let m8_sat_mv_pos = sat[1]
echo "m8_sat_mv_pos = $&m8_sat_mv_pos"
let m8_vov_mv_pos = vov[1]
echo "m8_vov_mv_pos = $&m8_vov_mv_pos"
let m8_id_ua_pos = cur[1]
echo "m8_id_ua_pos = $&m8_id_ua_pos"
let sat = 1000*(@m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[vth])
let cur = 2e6*abs(@m.xsq.xd2.xm6a.msky130_fd_pr__pfet_01v8[id])
let m9_sat_mv_neg = sat[0]
echo "m9_sat_mv_neg = $&m9_sat_mv_neg"
let m9_vov_mv_neg = vov[0]
echo "m9_vov_mv_neg = $&m9_vov_mv_neg"
let m9_id_ua_neg = cur[0]
echo "m9_id_ua_neg = $&m9_id_ua_neg"
let m9_sat_mv_pos = sat[1]
echo "m9_sat_mv_pos = $&m9_sat_mv_pos"
let m9_vov_mv_pos = vov[1]
echo "m9_vov_mv_pos = $&m9_vov_mv_pos"
let m9_id_ua_pos = cur[1]
echo "m9_id_ua_pos = $&m9_id_ua_pos"
let sat = 1000*(@m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vds] - @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vdsat])
let vov = 1000*(@m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vgs] - @m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[vth])
let cur = 4e6*abs(@m.xsq.xd2.xm7a.msky130_fd_pr__pfet_01v8[id])
let m10_sat_mv_neg = sat[0]
echo "m10_sat_mv_neg = $&m10_sat_mv_neg"
let m10_vov_mv_neg = vov[0]
echo "m10_vov_mv_neg = $&m10_vov_mv_neg"
let m10_id_ua_neg = cur[0]
echo "m10_id_ua_neg = $&m10_id_ua_neg"
let m10_sat_mv_pos = sat[1]
echo "m10_sat_mv_pos = $&m10_sat_mv_pos"
let m10_vov_mv_pos = vov[1]
echo "m10_vov_mv_pos = $&m10_vov_mv_pos"
let m10_id_ua_pos = cur[1]
echo "m10_id_ua_pos = $&m10_id_ua_pos"

* node voltages
let vx1 = v(xsq.xd1.x)
let vx2 = v(xsq.xd2.x)
let vy1 = v(xsq.y1)
let vy2 = v(xsq.y2)
let vx1_neg = vx1[0]
echo "vx1_neg = $&vx1_neg"
let vx1_pos = vx1[1]
echo "vx1_pos = $&vx1_pos"
let vx2_neg = vx2[0]
echo "vx2_neg = $&vx2_neg"
let vx2_pos = vx2[1]
echo "vx2_pos = $&vx2_pos"
let vy1_neg = vy1[0]
echo "vy1_neg = $&vy1_neg"
let vy1_pos = vy1[1]
echo "vy1_pos = $&vy1_pos"
let vy2_neg = vy2[0]
echo "vy2_neg = $&vy2_neg"
let vy2_pos = vy2[1]
echo "vy2_pos = $&vy2_pos"
.endc
.end
