yflat: y gain from DC to 1 MHz through twisq_input and the level shifter, squarer and filter as load
VDD vdd 0 {vdd}
VOV vov 0 0.2

* bias levels: VCMY and VC from the bias block, VCMX from the replica
* The ramp is held in reset, so RAMP has a DC level and the operating point converges at ss_cold.
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp 0 rrst vcmx vref ramp 0 twisq_ramp

* differential source, 500 Ohm a leg, common mode from VCMX
ECM cm 0 vcmx 0 1
VSP sp cm dc 0 ac 0.5
VSN sn cm dc 0 ac -0.5
RSP sp inp 500
RSN sn inn 500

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

.control
save yp yn inp inn

* DC gain from two operating points, 10 mV apart
op
let y0 = v(yp) - v(yn)
let x0 = v(inp) - v(inn)
alter VSP dc = 0.005
alter VSN dc = -0.005
op
let k_dc = (v(yp) - v(yn) - op1.y0) / (v(inp) - v(inn) - op1.x0)
echo "k_dc = $&k_dc"
alter VSP dc = 0
alter VSN dc = 0

ac dec 40 100 1meg
let ky = mag(v(yp) - v(yn)) / mag(v(inp) - v(inn))
meas ac k_1mhz find ky at=1e6
let dev = 100 * abs(ky / k_1mhz - 1)
meas ac flat_err_pct max dev from=100 to=1e6

* DC against 1 MHz, which the sweep from 100 Hz sees only in part
let dc_err_pct = 100 * (op2.k_dc / k_1mhz - 1)
echo "dc_err_pct = $&dc_err_pct"
.endc
.end
