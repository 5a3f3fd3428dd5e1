feedthrough: squarer output with one input at zero and the other at full scale

VDD vdd 0 {vdd}

* x common mode, stand-in for the ramp's overdrive replica: the gates of M_a (source at
* VSS) and M_b (4 W_a, source and body at VOV) are driven until their currents match, so
* Vov_a = 2 VOV, and the VCMX diode (M1's L) runs at a quarter of M_a's current density
* VOV is 0.2 V, not 0.15 V: it opens the FVF y window at ss_cold
.param vov_set=0.2
VOV vov 0 {vov_set}
VSA vdd sa 0
VSB vdd sb 0
XMA sa ra 0 0 sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMB sb ra vov vov sky130_fd_pr__nfet_01v8 L=12 W=192 nf=1 ad=55.68 as=55.68 pd=384.6 ps=384.6
BRA ra 0 V = 0.7 - 1e6*(i(VSB) - i(VSA))
FX vdd vcmx VSA 0.25
XMX vcmx vcmx 0 0 sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* y common mode and load node
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias

* differential source, 500 Ohm a leg on both inputs
VIN vin 0 0
* VXD and VYD gate each input on or off
VXD xd 0 1
VYD yd 0 1
BXP xps 0 V = v(vcmx) + v(xd)*v(vin)/2
BXN xns 0 V = v(vcmx) - v(xd)*v(vin)/2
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
