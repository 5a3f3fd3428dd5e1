feedthrough: squarer output with one input at zero and the other at full scale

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
VIN vin 0 0
* VXD and VYD gate each input on or off
VXD xd 0 1
VYD yd 0 1
ECM cm 0 vcmx 0 1
BXP xps 0 V = v(cm) + v(xd)*v(vin)/2
BXN xns 0 V = v(cm) - v(xd)*v(vin)/2
BYP yps 0 V = v(vcmy) + v(yd)*v(vin)/2
BYN yns 0 V = v(vcmy) - v(yd)*v(vin)/2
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

* both inputs: zero and full scale
dc VIN 0 0.1 0.1
let vod = v(outp) - v(outn)
let zero = vod[0]
let fs = vod[1] - vod[0]

* x at zero, y at full scale
alter VXD dc = 0
dc VIN 0.1 0.1 0.1
let vft = v(outp) - v(outn)
let ft_y = 100*abs(vft - dc1.zero)/dc1.fs

* y at zero, x at full scale
alter VXD dc = 1
alter VYD dc = 0
dc VIN 0.1 0.1 0.1
let vft = v(outp) - v(outn)
let ft_x = 100*abs(vft - dc1.zero)/dc1.fs

let fs_mv = 1000*dc1.fs
echo "fs_mv = $&fs_mv"

* no figure unless the core squares (full scale above 20 mV)
if dc1.fs > 0.02
  let ft_pct = max(ft_x, dc2.ft_y)
  echo "ft_pct = $&ft_pct"
  echo "ft_x_pct = $&ft_x"
  echo "ft_y_pct = $&dc2.ft_y"
end
.endc
.end
