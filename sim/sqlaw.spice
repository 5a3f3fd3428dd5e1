sqlaw: squarer DC transfer over the wide range, y through twisq_input and the level shifter, filter as load

VDD vdd 0 {vdd}

* y common mode and load node
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias

* x common mode from the overdrive replica, ramp in reset on the wide range
VOV vov 0 0.2
VSEL rsel 0 0
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp rsel rrst vcmx vref ramp 0 twisq_ramp

* differential source, 500 Ohm a leg, on x and on the y path as in the channel
* The common mode follows VCMX through a bench buffer, so no current is drawn from VCMX.
VIN vin 0 0
ECM cm 0 vcmx 0 1
BSP sps 0 V = v(cm) + v(vin)/2
BSN sns 0 V = v(cm) - v(vin)/2
RSP sps inp 500
RSN sns inn 500

* y path: coupling and the level shifter, y = 7/9 of the input at DC
XIN inp inn yp yn ydcp ydcn 0 twisq_input
XYSH vdd 0 inp inn ydcp ydcn vcmy vbn twisq_yshift

XSQ vdd 0 inp inn yp yn vc outp outn twisq_squarer
XFILT outp outn filtp filtn 0 twisq_filter

* wire loads as in the channel
CWXP inp 0 40f
CWXN inn 0 40f
CWYP yp 0 40f
CWYN yn 0 40f
CWDP ydcp 0 20f
CWDN ydcn 0 20f
CWOP outp 0 30f
CWON outn 0 30f
CWFP filtp 0 20f
CWFN filtn 0 20f
CWVC vc 0 50f
CWCY vcmy 0 20f

.control
save outp outn vin
dc VIN -0.1 0.1 0.005
let vod = v(outp) - v(outn)
write sqlaw.raw vod

* the parabola fit and error_pct come from the post script (twisq.post.sqlaw), and the devices'
* margins over the same sweep from squarer_op
.endc
.end
