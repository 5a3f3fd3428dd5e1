fvf: loop gain of each DFVF at node Y, Middlebrook double injection

* Each loop is opened by a series voltage probe (VZ) between node Y and the M7 gate, with a
* current probe (IZ) into Y. Two AC runs a loop give Tv = -v(y)/v(g) and Ti = i_y/i_g, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2) keeps the loading of both sides. The other loop stays closed.

VDD vdd 0 {vdd}

.include sim/squarer_xbias.spice

* y common mode and load node
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias

* differential source, 500 Ohm a leg on both inputs
VIN vin 0 0
BXP xps 0 V = v(vcmx) + v(vin)/2
BXN xns 0 V = v(vcmx) - v(vin)/2
BYP yps 0 V = v(vcmy) + v(vin)/2
BYN yns 0 V = v(vcmy) - v(vin)/2
RXP xps xp 500
RXN xns xn 500
RYP yps yp 500
RYN yns yn 500

* the core from its two halves, each FVF loop opened at node Y by a probe
.include spice/twisq_squarer.spice
XD1 vdd 0 xp yp yn vc outp y1 g1 twisq_squarer_half
XD2 vdd 0 xn yp yn vc outn y2 g2 twisq_squarer_half
VZ1 g1 y1 dc 0 ac 0
IZ1 0 y1 dc 0 ac 0
VZ2 g2 y2 dc 0 ac 0
IZ2 0 y2 dc 0 ac 0
XFILT outp outn filtp filtn 0 twisq_filter

* wire loads as in the channel
CWXP xp 0 40f
CWXN xn 0 40f
CWYP yp 0 40f
CWYN yn 0 40f
CWOP outp 0 30f
CWON outn 0 30f

.control
save y1 g1 y2 g2 i(vz1) i(vz2)

* V = -100 mV
alter VIN dc = -0.1
alter @VZ1[acmag] = 1
ac dec 40 10k 10g
let tv = -v(y1)/v(g1)
alter @VZ1[acmag] = 0
alter @IZ1[acmag] = 1
ac dec 40 10k 10g
alter @IZ1[acmag] = 0
let ti = (1 + i(vz1))/(-i(vz1))
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let fu_mhz = fu/1e6
let t0 = tmag[0]
echo "dfvf1 at neg: pm $&pm deg, unity gain $&fu_mhz MHz, dc loop gain $&t0"
alter @VZ2[acmag] = 1
ac dec 40 10k 10g
let tv = -v(y2)/v(g2)
alter @VZ2[acmag] = 0
alter @IZ2[acmag] = 1
ac dec 40 10k 10g
alter @IZ2[acmag] = 0
let ti = (1 + i(vz2))/(-i(vz2))
let tl = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let fu_mhz = fu/1e6
let t0 = tmag[0]
echo "dfvf2 at neg: pm $&pm deg, unity gain $&fu_mhz MHz, dc loop gain $&t0"

* V = 0 mV
alter VIN dc = 0.0
alter @VZ1[acmag] = 1
ac dec 40 10k 10g
let tv = -v(y1)/v(g1)
alter @VZ1[acmag] = 0
alter @IZ1[acmag] = 1
ac dec 40 10k 10g
alter @IZ1[acmag] = 0
let ti = (1 + i(vz1))/(-i(vz1))
let tl = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let fu_mhz = fu/1e6
let t0 = tmag[0]
echo "dfvf1 at zero: pm $&pm deg, unity gain $&fu_mhz MHz, dc loop gain $&t0"
alter @VZ2[acmag] = 1
ac dec 40 10k 10g
let tv = -v(y2)/v(g2)
alter @VZ2[acmag] = 0
alter @IZ2[acmag] = 1
ac dec 40 10k 10g
alter @IZ2[acmag] = 0
let ti = (1 + i(vz2))/(-i(vz2))
let tl = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let fu_mhz = fu/1e6
let t0 = tmag[0]
echo "dfvf2 at zero: pm $&pm deg, unity gain $&fu_mhz MHz, dc loop gain $&t0"

* V = 100 mV
alter VIN dc = 0.1
alter @VZ1[acmag] = 1
ac dec 40 10k 10g
let tv = -v(y1)/v(g1)
alter @VZ1[acmag] = 0
alter @IZ1[acmag] = 1
ac dec 40 10k 10g
alter @IZ1[acmag] = 0
let ti = (1 + i(vz1))/(-i(vz1))
let tl = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let fu_mhz = fu/1e6
let t0 = tmag[0]
echo "dfvf1 at pos: pm $&pm deg, unity gain $&fu_mhz MHz, dc loop gain $&t0"
alter @VZ2[acmag] = 1
ac dec 40 10k 10g
let tv = -v(y2)/v(g2)
alter @VZ2[acmag] = 0
alter @IZ2[acmag] = 1
ac dec 40 10k 10g
alter @IZ2[acmag] = 0
let ti = (1 + i(vz2))/(-i(vz2))
let tl = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let fu_mhz = fu/1e6
let t0 = tmag[0]
echo "dfvf2 at pos: pm $&pm deg, unity gain $&fu_mhz MHz, dc loop gain $&t0"

* worst of the six
let pm_deg = min(min(min(min(min(ac2.pm, ac4.pm), ac6.pm), ac8.pm), ac10.pm), ac12.pm)
echo "pm_deg = $&pm_deg"
.endc
.end
