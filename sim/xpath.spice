xpath: 1 MHz and 2 MHz content of the squarer output, 1 MHz 100 mV-peak sine on x and y, filter as load

VDD vdd 0 {vdd}

* y common mode and load node
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias

* x common mode from the overdrive replica, ramp in reset on the wide range
VOV vov 0 0.2
VSEL rsel 0 0
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp rsel rrst vcmx vref ramp 0 twisq_ramp

* differential source, 500 Ohm a leg on both inputs
* x common mode follows VCMX through a bench buffer, so no current is drawn from VCMX
* The DC value sets full scale and the sine drives the transient.
VIN vin 0 dc 0 sin(0 0.1 1meg)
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
save outp outn vcmx

* x common mode
op
let vcmx_op = v(vcmx)
echo "vcmx = $&vcmx_op"

* full scale from two DC points
dc VIN 0 0.1 0.1
let vdc = v(outp) - v(outn)
let fs = vdc[1] - vdc[0]
let fs_mv = 1000*fs
echo "fs_mv = $&fs_mv"

* five periods after 10 us, on a 1 ns grid
* The filter settles within a few us, so by 10 us the output is periodic.
tran 1n 15u 10u 2n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
let npts = length(vod)
let last = npts - 2
let t = time[0,last]
let w = vod[0,last]
let c1 = mean(w*cos(2*pi*1e6*t))
let s1 = mean(w*sin(2*pi*1e6*t))
let c2 = mean(w*cos(4*pi*1e6*t))
let s2 = mean(w*sin(4*pi*1e6*t))
let a1 = 2*sqrt(c1*c1 + s1*s1)
let a2 = 2*sqrt(c2*c2 + s2*s2)

* no figure unless the core squares and the grid holds exactly five periods
if dc1.fs > 0.02
  if npts = 5001
    let ripple_1mhz_pct = 100*a1/dc1.fs
    let ripple_2mhz_pct = 100*a2/dc1.fs
    let mean_pct = 100*(mean(w) - dc1.vdc[0])/dc1.fs
    echo "ripple_1mhz_pct = $&ripple_1mhz_pct"
    echo "ripple_2mhz_pct = $&ripple_2mhz_pct"
    echo "mean_pct = $&mean_pct"
  end
end
.endc
.end
