bw: squarer bandwidth from each input, the other held at 50 mV DC, y through the y path, filter as load

VDD vdd 0 {vdd}

* y common mode and load node
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias

* x common mode from the overdrive replica, ramp in reset on the wide range
VOV vov 0 0.2
VSEL rsel 0 0
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp rsel rrst vcmx vref ramp 0 twisq_ramp

* x source, 500 Ohm a leg, DC level and AC probes in series with each leg
* The common mode follows VCMX through a bench buffer, so no current is drawn from VCMX.
VINX vinx 0 0
ECM cm 0 vcmx 0 1
BXP xps 0 V = v(cm) + v(vinx)/2
BXN xns 0 V = v(cm) - v(vinx)/2
VAXP xps xpa dc 0 ac 0
VAXN xns xna dc 0 ac 0
RXP xpa xp 500
RXN xna xn 500

* y source, a second 1 kOhm differential source on the y path's inputs
* In the channel these are INP and INN too, at the same common mode.
VINY viny 0 0
BYP yps 0 V = v(cm) + v(viny)/2
BYN yns 0 V = v(cm) - v(viny)/2
VAYP yps ypa dc 0 ac 0
VAYN yns yna dc 0 ac 0
RYP ypa yinp 500
RYN yna yinn 500

* y path: coupling and the level shifter, y = 7/9 of its input at DC
XIN yinp yinn yp yn ydcp ydcn 0 twisq_input
XYSH vdd 0 yinp yinn ydcp ydcn vcmy vbn twisq_yshift

XSQ vdd 0 xp xn yp yn vc outp outn twisq_squarer
XFILT outp outn filtp filtn 0 twisq_filter

* wire loads as in the channel, with the INP and INN load on both sources' nets
CWXP xp 0 40f
CWXN xn 0 40f
CWIP yinp 0 40f
CWIN yinn 0 40f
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
save outp outn

* y drive, x held at 50 mV
alter VINX dc = 0.05
alter @VAYP[acmag] = 0.5
alter @VAYN[acmag] = 0.5
alter @VAYN[acphase] = 180
ac dec 40 10k 1g
let h = db(v(outp) - v(outn))
let drop = h[0] - h
meas ac fy when drop=3 rise=1
let f3db_mhz = fy/1e6
echo "f3db_mhz = $&f3db_mhz"
let peak_y_db = vecmax(h) - h[0]
echo "peak_y_db = $&peak_y_db"

* x drive, y source held at 50 mV (about 39 mV at the y gates); a 3 dB departure either way
* ends the band
alter VINX dc = 0
alter VINY dc = 0.05
alter @VAYP[acmag] = 0
alter @VAYN[acmag] = 0
alter @VAXP[acmag] = 0.5
alter @VAXN[acmag] = 0.5
alter @VAXN[acphase] = 180
ac dec 40 10k 1g
let hx = db(v(outp) - v(outn))
let dev = abs(hx - hx[0])
meas ac fx when dev=3 cross=1
let f3db_x_mhz = fx/1e6
echo "f3db_x_mhz = $&f3db_x_mhz"
let peak_x_db = vecmax(hx) - hx[0]
echo "peak_x_db = $&peak_x_db"
.endc
.end
