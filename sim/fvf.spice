fvf: loop gain of each DFVF at node Y, Middlebrook double injection

* Run by sim/fvf.sh, which cuts the M7 and M10 gates off node Y in the core's netlist and
* brings both sides out as ports of twisq_squarer_open. Each loop is then opened by a series
* voltage probe and a current probe there, and measured by sim/loopgain.ng. The other loop
* stays closed.

VDD vdd 0 {vdd}

* y common mode and load node
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias

* x common mode from the overdrive replica, ramp in reset on the wide range
VOV vov 0 0.2
VSEL rsel 0 0
VRST rrst 0 {vdd}
XRAMP vdd 0 vov vbp rsel rrst vcmx vref ramp 0 twisq_ramp

* differential source, 500 Ohm a leg, on x and on the y path as in the channel
* The common mode follows VCMX through a bench buffer, so no current is drawn from VCMX.
VIN vin 0 0
ECM cm 0 vcmx 0 1
BSP sps 0 V = v(cm) + v(vin)/2
BSN sns 0 V = v(cm) - v(vin)/2
RSP sps inp 500
RSN sns inn 500

* y path: coupling and the level shifter, y = 7/9 of the input at DC
XIN inp inn yp yn ydcp ydcn 0 twisq_input
XYSH vdd 0 inp inn ydcp ydcn vcmy vbn twisq_yshift

* the core, each FVF loop opened at node Y by a probe
XSQ vdd 0 inp inn yp yn vc outp outn d_dfvf1 g_dfvf1 d_dfvf2 g_dfvf2 twisq_squarer_open
VZ_DFVF1 g_dfvf1 d_dfvf1 dc 0 ac 0
IZ_DFVF1 0 d_dfvf1 dc 0 ac 0
VZ_DFVF2 g_dfvf2 d_dfvf2 dc 0 ac 0
IZ_DFVF2 0 d_dfvf2 dc 0 ac 0
XFILT outp outn filtp filtn 0 twisq_filter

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

.control
set num_threads=1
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
