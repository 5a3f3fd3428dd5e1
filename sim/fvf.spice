fvf: loop gain of each DFVF at node Y, Middlebrook double injection

* Each loop is opened by a series voltage probe (VZ_DFVF1, VZ_DFVF2) between node Y and the
* M7 gate, with a current probe into Y, and measured by sim/loopgain.ng as in the loops
* testbench. The other loop stays closed.

VDD vdd 0 {vdd}

* y common mode and load node
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias

* x common mode from the overdrive replica, ramp in reset on the wide range
VOV vov 0 0.2
VSEL rsel 0 0
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp rsel rrst vcmx vref ramp twisq_ramp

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

* the core from its two halves, each FVF loop opened at node Y by a probe
.include spice/twisq_squarer.spice
XD1 vdd 0 xp yp yn vc outp d_dfvf1 g_dfvf1 twisq_squarer_half
XD2 vdd 0 xn yp yn vc outn d_dfvf2 g_dfvf2 twisq_squarer_half
VZ_DFVF1 g_dfvf1 d_dfvf1 dc 0 ac 0
IZ_DFVF1 0 d_dfvf1 dc 0 ac 0
VZ_DFVF2 g_dfvf2 d_dfvf2 dc 0 ac 0
IZ_DFVF2 0 d_dfvf2 dc 0 ac 0
XFILT outp outn filtp filtn 0 twisq_filter

* wire loads as in the channel
CWXP xp 0 40f
CWXN xn 0 40f
CWYP yp 0 40f
CWYN yn 0 40f
CWOP outp 0 30f
CWON outn 0 30f

.control
save d_dfvf1 g_dfvf1 i(vz_dfvf1) d_dfvf2 g_dfvf2 i(vz_dfvf2)
set worst = 1000

* both DFVFs at V = -100 mV, 0 and +100 mV
foreach vin -0.1 0 0.1
  alter VIN dc = $vin
  set level = zero
  if $vin < 0
    set level = neg
  end
  if $vin > 0
    set level = pos
  end
  foreach loop dfvf1 dfvf2
    set case = {$loop}_$level
    source $ROOT/sim/loopgain.ng
    if $pm_case < $worst
      set worst = $pm_case
    end
  end
end

* worst of the six
echo "pm_deg = $worst"
.endc
.end
