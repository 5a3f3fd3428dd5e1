model front end: the channel's input, y path, squarer and filter, with the comparator's pair A as load

VDD vdd 0 {vdd}

* y common mode and load node
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias

* x common mode from the overdrive replica, ramp in reset on the wide range
VOV vov 0 0.2
VSEL rsel 0 0
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp rsel rrst vcmx vref ramp 0 twisq_ramp

* differential source, 500 Ohm a leg, into INP and INN as in the channel
* The common mode follows VCMX through a bench buffer, so no current is drawn from VCMX.
VIN vin 0 dc 0 ac 1 sin(0 {tone_amp} {tone_freq})
ECM cm 0 vcmx 0 1
BSP sps 0 V = v(cm) + v(vin)/2
BSN sns 0 V = v(cm) - v(vin)/2
RSP sps inp 500
RSN sns inn 500

XIN inp inn yp yn ydcp ydcn 0 twisq_input
XYSH vdd 0 inp inn ydcp ydcn vcmy vbn twisq_yshift
XSQ vdd 0 inp inn yp yn vc outp outn twisq_squarer
XFILT outp outn filtp filtn 0 twisq_filter

* AC probe of the output nodes' impedance, off until the front deck's last run
IZ outn outp dc 0 ac 0

* comparator pair A as the filter's load
XCMP vdd 0 filtp filtn vref vref vbp cmp twisq_comparator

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
