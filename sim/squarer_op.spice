squarer_op: core operating points over the wide range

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
ECM cm 0 vcmx 0 1
BXP xps 0 V = v(cm) + v(vin)/2
BXN xns 0 V = v(cm) - v(vin)/2
BYP yps 0 V = v(vcmy) + v(vin)/2
BYN yns 0 V = v(vcmy) - v(vin)/2
RXP xps xp 500
RXN xns xn 500
RYP yps yp 500
RYN yns yn 500

XSQ sqdd 0 xp xn yp yn vc outp outn twisq_squarer
XFILT outp outn filtp filtn 0 twisq_filter

* wire loads as in the channel
CWXP xp 0 40f
CWXN xn 0 40f
CWYP yp 0 40f
CWYN yn 0 40f
CWOP outp 0 30f
CWON outn 0 30f

* The devices of the extracted core are renumbered, so no device probe reaches them. Each device
* is read from a bench copy of one of its units instead, held at that unit's terminal voltages by
* controlled sources that draw nothing from the core. The copy of M7 and M10 is one drawn finger
* (20 um), so their currents are 24 times the copy's. On the schematic, whose M7 and M10 are
* four 120 um units, that copy reads about 4 % high (copy_err_pct).
ESY1 sy1 0 xsq.y1 0 1
ESY2 sy2 0 xsq.y2 0 1
ESX1 sx1 0 xsq.xd1.x 0 1
ESX2 sx2 0 xsq.xd2.x 0 1
ESD1 sd1 0 xsq.xd1.xd 0 1
ESD2 sd2 0 xsq.xd2.xd 0 1
ESOP sop 0 outp 0 1
ESON son 0 outn 0 1
ESXP sxp 0 xp 0 1
ESXN sxn 0 xn 0 1
ESYP syp 0 yp 0 1
ESYN syn 0 yn 0 1
ESDD sdd 0 vdd 0 1

* input devices M1 to M4
XC1 sy1 sxp 0 0 sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XC2 sop sd1 0 0 sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XC3 son sd2 0 0 sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XC4 sy2 sxn 0 0 sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* FVF pairs and shunt devices
XC5 sy1 syp sx1 sx1 sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XC6 sop syn sx1 sx1 sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XC7 sx1 sy1 sdd sdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XC8 sy2 syp sx2 sx2 sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XC9 son syn sx2 sx2 sky130_fd_pr__pfet_01v8 L=11.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XC10 sx2 sy2 sdd sdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* bench supply of the core alone, to check the copies' currents
VIDD vdd sqdd 0

.control
set units = ( 4 4 4 4 4 4 24 4 4 24 )
set kinds = ( nfet nfet nfet nfet pfet pfet pfet pfet pfet pfet )
save vin xsq.xd1.x xsq.xd2.x xsq.y1 xsq.y2 i(vidd)
let dev = 1
while dev <= 10
  set n = $&dev
  set model = sky130_fd_pr__$kinds[$n]_01v8
  save @m.xc{$n}.m{$model}[vgs] @m.xc{$n}.m{$model}[vth] @m.xc{$n}.m{$model}[vds] @m.xc{$n}.m{$model}[vdsat] @m.xc{$n}.m{$model}[id]
  let dev = dev + 1
end
dc VIN -0.1 0.1 0.005
let last = length(v(vin)) - 1

* V_DS - V_dsat and V_GS - V_th (magnitudes for the pfets), mV; current of all units, uA
* Each figure is printed at both ends of the range (neg, pos), and the least over the sweep
* goes into the minima below.
let vov_min = 1e9
let shunt_vov_min = 1e9
let vsat_min = 1e9
let dev = 1
while dev <= 10
  set n = $&dev
  set model = sky130_fd_pr__$kinds[$n]_01v8
  let sat = 1000*(@m.xc{$n}.m{$model}[vds] - @m.xc{$n}.m{$model}[vdsat])
  let vov = 1000*(@m.xc{$n}.m{$model}[vgs] - @m.xc{$n}.m{$model}[vth])
  let cur = $units[$n]*1e6*abs(@m.xc{$n}.m{$model}[id])
  foreach fig sat_mv vov_mv id_ua
    set vec = sat
    strcmp isvov $fig vov_mv
    strcmp iscur $fig id_ua
    if $isvov = 0
      set vec = vov
    end
    if $iscur = 0
      set vec = cur
    end
    let end_neg = {$vec}[0]
    let end_pos = {$vec}[last]
    echo "m{$n}_{$fig}_neg = $&end_neg"
    echo "m{$n}_{$fig}_pos = $&end_pos"
  end
  let vsat_min = min(vsat_min, vecmin(sat))
  if dev = 7 | dev = 10
    let shunt_vov_min = min(shunt_vov_min, vecmin(vov))
  else
    let vov_min = min(vov_min, vecmin(vov))
  end
  let dev = dev + 1
end

* The shunt devices M7 and M10 reach weak inversion at their low-current end, which the
* square law does not need, so their overdrive is printed apart.
echo "vov_min_mv = $&vov_min"
echo "shunt_vov_min_mv = $&shunt_vov_min"
echo "vsat_min_mv = $&vsat_min"

* The copies of M7 and M10 carry the core's whole supply current.
let copies = 24e6*(abs(@m.xc7.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xc10.msky130_fd_pr__pfet_01v8[id]))
let core = 1e6*i(vidd)
let copy_err = 100*vecmax(abs(copies - core)/core)
echo "copy_err_pct = $&copy_err"

* node voltages
let vx1 = v(xsq.xd1.x)
let vx2 = v(xsq.xd2.x)
let vy1 = v(xsq.y1)
let vy2 = v(xsq.y2)
foreach node vx1 vx2 vy1 vy2
  let end_neg = {$node}[0]
  let end_pos = {$node}[last]
  echo "{$node}_neg = $&end_neg"
  echo "{$node}_pos = $&end_pos"
end
.endc
.end
