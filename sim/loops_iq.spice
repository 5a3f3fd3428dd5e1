loops_iq: loop gain of the VC driver with both squarers of the pair as load, Middlebrook double injection

* The loop is opened at the sink gate as in sim/loops.spice, by VZ_VC and IZ_VC, and
* sim/loopgain.ng measures it.

VDD vdd 0 {vdd}
VOV vov 0 0.2

.include spice/twisq_bias.spice
.include spice/twisq_ramp.spice

* bias, VC driver opened at the sink gate
XBIAS vdd 0 vcmy vc vbp vbn d_vc g_vc twisq_bias_core
VZ_VC g_vc d_vc dc 0 ac 0
IZ_VC 0 d_vc dc 0 ac 0

* ramp in reset on the wide range, for VCMX
VSEL rsel 0 0
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp rsel rrst vcmx vref ramp 0 twisq_ramp

* both squarers and filters as the load of VC, the same input on each, 500 Ohm a leg
* x common mode follows VCMX through a bench buffer
VIN vin 0 0
ECM cm 0 vcmx 0 1
BXP xps 0 V = v(cm) + v(vin)/2
BXN xns 0 V = v(cm) - v(vin)/2
BYP yps 0 V = v(vcmy) + v(vin)/2
BYN yns 0 V = v(vcmy) - v(vin)/2

RXPI xps xpi 500
RXNI xns xni 500
RYPI yps ypi 500
RYNI yns yni 500
XSQ_I vdd 0 xpi xni ypi yni vc outpi outni twisq_squarer
XFILT_I outpi outni filtpi filtni 0 twisq_filter

RXPQ xps xpq 500
RXNQ xns xnq 500
RYPQ yps ypq 500
RYNQ yns ynq 500
XSQ_Q vdd 0 xpq xnq ypq ynq vc outpq outnq twisq_squarer
XFILT_Q outpq outnq filtpq filtnq 0 twisq_filter

* wire loads as in the pair
CWXPI xpi 0 40f
CWXNI xni 0 40f
CWYPI ypi 0 40f
CWYNI yni 0 40f
CWOPI outpi 0 30f
CWONI outni 0 30f
CWXPQ xpq 0 40f
CWXNQ xnq 0 40f
CWYPQ ypq 0 40f
CWYNQ ynq 0 40f
CWOPQ outpq 0 30f
CWONQ outnq 0 30f
CWVC vc 0 50f
CWVCMY vcmy 0 20f
CWRAMP ramp 0 20f
CWVREF vref 0 20f

* M3 of each squarer, read from a bench copy as in sim/squarer_op.spice (the extracted core's
* devices are renumbered): gate at the second half's XD, drain at OUTN
ESDI sdi 0 xsq_i.xd2.xd 0 1
ESONI soni 0 outni 0 1
ESDQ sdq 0 xsq_q.xd2.xd 0 1
ESONQ sonq 0 outnq 0 1
XC3I soni sdi 0 0 sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XC3Q sonq sdq 0 0 sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

.control
save d_vc g_vc i(vz_vc) vc

* both squarers' M3 margin and VC at the input levels of the loop runs
foreach level -0.1 0 0.1
  alter VIN dc = $level
  op
  let m3_i = 1000*(@m.xc3i.msky130_fd_pr__nfet_01v8[vds] - @m.xc3i.msky130_fd_pr__nfet_01v8[vdsat])
  let m3_q = 1000*(@m.xc3q.msky130_fd_pr__nfet_01v8[vds] - @m.xc3q.msky130_fd_pr__nfet_01v8[vdsat])
  let vc_mv = 1000*v(vc)
  echo "input $level V"
  echo "m3_sat_i_mv = $&m3_i"
  echo "m3_sat_q_mv = $&m3_q"
  echo "vc_mv = $&vc_mv"
end

* VC driver at zero input and at both ends of the wide range, both squarers at the same level,
* so their common-mode currents into VC add
foreach level 0 -0.1 0.1
  alter VIN dc = $level
  echo "VC driver, both squarers at $level V input"
  set loop = vc
  set case = vc_pair
  source $ROOT/sim/loopgain.ng
end
.endc
.end
