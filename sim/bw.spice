bw: squarer bandwidth from each input, the other held at 50 mV DC, filter as load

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
* DC level on each input, AC probes in series with each leg
VINX vinx 0 0
VINY viny 0 0
ECM cm 0 vcmx 0 1
BXP xps 0 V = v(cm) + v(vinx)/2
BXN xns 0 V = v(cm) - v(vinx)/2
BYP yps 0 V = v(vcmy) + v(viny)/2
BYN yns 0 V = v(vcmy) - v(viny)/2
VAXP xps xpa dc 0 ac 0
VAXN xns xna dc 0 ac 0
VAYP yps ypa dc 0 ac 0
VAYN yns yna dc 0 ac 0
RXP xpa xp 500
RXN xna xn 500
RYP ypa yp 500
RYN yna yn 500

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

* x drive, y held at 50 mV; a 3 dB departure either way ends the band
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
