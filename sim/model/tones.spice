model tones: squarer output for a sine through the channel's input, y path and filter as load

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
VIN vin 0 dc 0 sin(0 {tone_amp} {tone_freq})
ECM cm 0 vcmx 0 1
BSP sps 0 V = v(cm) + v(vin)/2
BSN sns 0 V = v(cm) - v(vin)/2
RSP sps inp 500
RSN sns inn 500

XIN inp inn yp yn ydcp ydcn 0 twisq_input
XYSH vdd 0 inp inn ydcp ydcn vcmy vbn twisq_yshift
XSQ vdd 0 inp inn yp yn vc outp outn twisq_squarer
XFILT outp outn filtp filtn 0 twisq_filter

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

.csparam tone_freq={tone_freq}

.control
save outp outn

* five periods after 6 us, when the filter's load has settled, on a grid of 200 points a period
let period = 1 / tone_freq
let begin = 6u
let finish = begin + 5 * period
let grid = period / 200
set finish = $&finish
set grid = $&grid
tran $grid $finish 6u $grid
linearize v(outp) v(outn)
let w = v(outp) - v(outn)
let npts = length(w)
let last = npts - 2
let t = time[0,last]
let u = w[0,last]
let wt = 2*pi*tone_freq*t
let tone_mean = mean(u)
let tone_c1 = 2*mean(u*cos(wt))
let tone_s1 = 2*mean(u*sin(wt))
let tone_c2 = 2*mean(u*cos(2*wt))
let tone_s2 = 2*mean(u*sin(2*wt))
if npts = 1001
  echo "tone_mean = $&tone_mean"
  echo "tone_c1 = $&tone_c1"
  echo "tone_s1 = $&tone_s1"
  echo "tone_c2 = $&tone_c2"
  echo "tone_s2 = $&tone_s2"
end
.endc
.end
