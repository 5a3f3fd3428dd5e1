input_hp: y coupling ratio and high-pass corner, squarer as load
VDD vdd 0 {vdd}

* bias levels for the look: VCMY, VC and VCMX from the bias block and a replica-style diode
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias
IX 0 vcmx 11.25u
XMX vcmx vcmx 0 0 sky130_fd_pr__nfet_01v8 L=12 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* differential source on both inputs, 500 Ohm a leg
ECM cm 0 vcmx 0 1
VSP sp cm dc 0 ac 0.5
VSN sn cm dc 0 ac -0.5
RSP sp inp 500
RSN sn inn 500

XIN inp inn yp yn vcmy 0 twisq_input
XSQ vdd 0 inp inn yp yn vc outp outn twisq_squarer
XFILT outp outn filtp filtn 0 twisq_filter

.control
save yp yn inp inn
ac dec 20 100 10meg
let ky = mag(v(yp) - v(yn)) / mag(v(inp) - v(inn))
meas ac ratio_1m find ky at=1e6
meas ac ratio_2k find ky at=2e3
let ky_db = db(ky / ratio_1m)
meas ac f_hp when ky_db=-3 rise=1
echo "coupling_ratio_1mhz = $&ratio_1m"
echo "ratio_2khz = $&ratio_2k"
let f_hp_khz = f_hp / 1e3
echo "f_hp_khz = $&f_hp_khz"
.endc
.end
