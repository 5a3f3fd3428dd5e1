loops: loop gain of the VC driver, the overdrive replica and the y level shifter, Middlebrook double injection

* Each loop is opened at its loop-closing gate by a series voltage probe VZ_<loop> from the
* gate side g_<loop> to the driving side d_<loop>, with a current probe IZ_<loop> into
* d_<loop>. sim/loopgain.ng measures one loop, so a case is its two probes, its nodes on the
* save line and a call in the list at the end.

VDD vdd 0 {vdd}
VOV vov 0 0.2

* the blocks with their loops' gates as ports
.include spice/twisq_bias.spice
.include spice/twisq_ramp.spice
.include spice/twisq_yshift.spice

* bias, VC driver opened at the sink gate
XBIAS vdd 0 vcmy vc vbp vbn d_vc g_vc twisq_bias_core
VZ_VC g_vc d_vc dc 0 ac 0
IZ_VC 0 d_vc dc 0 ac 0

* ramp in reset on the wide range, replica opened at MA's gate
VSEL rsel 0 0
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp rsel rrst vcmx vref ramp 0 d_replica g_replica twisq_ramp_core
VZ_REPLICA g_replica d_replica dc 0 ac 0
IZ_REPLICA 0 d_replica dc 0 ac 0

* y level shifter on its own 500 Ohm legs, loaded as in the channel: twisq_input, and a squarer
* whose x inputs share the shifter's inputs and whose y gates sit at the far end of R_b
* The shifter and its squarer take their levels from a bias block of their own, so the VC
* driver above keeps its single squarer.
* The differential loop is opened at the pair gates and the common-mode loop at the sense gate.
* The differential loop is probed on the P side, and the N side takes the same injection in
* antiphase through ES_SHIFT and FS_SHIFT, so only the differential loop is excited.
XBIASY vdd 0 vcmys vcs vbps vbns twisq_bias
RSXP xps sxp 500
RSXN xns sxn 500
XIN sxp sxn ysp ysn ydcp ydcn 0 twisq_input
XYSH vdd 0 sxp sxn ydcp ydcn vcmys vbns d_shift_dm dn_shift g_shift_dm gn_shift d_shift_cm g_shift_cm
+ twisq_yshift_core
XSQY vdd 0 sxp sxn ysp ysn vcs souts soutn twisq_squarer
XFILTY souts soutn sfiltp sfiltn 0 twisq_filter
CWSXP sxp 0 40f
CWSXN sxn 0 40f
CWSYP ysp 0 40f
CWSYN ysn 0 40f
CWSDP ydcp 0 20f
CWSDN ydcn 0 20f
VZ_SHIFT_DM g_shift_dm d_shift_dm dc 0 ac 0
IZ_SHIFT_DM 0 iz_shift dc 0 ac 0
VS_SHIFT iz_shift d_shift_dm 0
ES_SHIFT gn_shift dn_shift g_shift_dm d_shift_dm -1
FS_SHIFT 0 dn_shift VS_SHIFT -1
VZ_SHIFT_CM g_shift_cm d_shift_cm dc 0 ac 0
IZ_SHIFT_CM 0 d_shift_cm dc 0 ac 0

* squarer and filter as the load of VC
* x common mode follows VCMX through a bench buffer, 500 Ohm a leg on both inputs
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
XSQ vdd 0 xp xn yp yn vc outp outn twisq_squarer
XFILT outp outn filtp filtn 0 twisq_filter

* wire loads as in the channel
CWXP xp 0 40f
CWXN xn 0 40f
CWYP yp 0 40f
CWYN yn 0 40f
CWOP outp 0 30f
CWON outn 0 30f
CWVC vc 0 50f
CWVCMY vcmy 0 20f
CWRAMP ramp 0 20f
CWVREF vref 0 20f

.control
save d_vc g_vc i(vz_vc) d_replica g_replica i(vz_replica)
save d_shift_dm g_shift_dm i(vz_shift_dm) d_shift_cm g_shift_cm i(vz_shift_cm)

* VC driver at zero input and at both ends of the wide range, where the squarer's
* common-mode current into VC is least and most
foreach level 0 -0.1 0.1
  alter VIN dc = $level
  echo "VC driver at $level V input"
  set loop = vc
  set case = vc
  source $ROOT/sim/loopgain.ng
end
alter VIN dc = 0

* overdrive replica
set loop = replica
set case = replica
source $ROOT/sim/loopgain.ng

* level shifter, differential and common mode
set loop = shift_dm
set case = shift_dm
source $ROOT/sim/loopgain.ng
set loop = shift_cm
set case = shift_cm
source $ROOT/sim/loopgain.ng
.endc
.end
