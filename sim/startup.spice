startup: supply ramps of 1 us and 100 us from all nodes at zero
* Two copies of the analog channel, one for each ramp. Each figure is read 20 us after its ramp
* ends. I_ref is the drain current of XMN2 in the beta multiplier itself, and four bench copies of
* the VCMX diode (nfet W=7 L=12) give I_rep.

.subckt analog VDD VOV IREP_OUT
XBIAS VDD 0 VCMY VC VBP VBN twisq_bias
XRAMP VDD 0 VOV VBP 0 0 VCMX VREF RAMP 0 twisq_ramp
XCMP VDD 0 FILTP FILTN RAMP VREF VBP CMP twisq_comparator
XLOAD VDD 0 RAMP VREF VBP twisq_rampload
XIN XP XN YP YN YDCP YDCN 0 twisq_input
XYSH VDD 0 XP XN YDCP YDCN VCMY VBN twisq_yshift
XSQ VDD 0 XP XN YP YN VC OUTP OUTN twisq_squarer

* source at rest: its common mode follows VCMX, 500 Ohm a leg, as in the channel bench
ECM CM 0 VCMX 0 1
RXP CM XP 500
RXN CM XN 500
XFILT OUTP OUTN FILTP FILTN 0 twisq_filter
XINV CMP 0 0 VDD VDD CMPD sky130_fd_sc_hd__inv_1

* replica copies into the probe pin
XNREP1 IREP_OUT VCMX 0 0 sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNREP2 IREP_OUT VCMX 0 0 sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNREP3 IREP_OUT VCMX 0 0 sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNREP4 IREP_OUT VCMX 0 0 sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends analog

* fast ramp
VDDF vddf 0 pwl(0 0 1u {vdd})
VOVF vovf 0 pwl(0 0 1u 0.2)
XFAST vddf vovf repf analog
VREPF vddf repp 0
RREPF repp repf 1

* slow ramp
VDDS vdds 0 pwl(0 0 100u {vdd})
VOVS vovs 0 pwl(0 0 100u 0.2)
XSLOW vdds vovs reps analog
VREPS vdds repq 0
RREPS repq reps 1

.control
save i(vrepf) i(vreps)
save @m.xfast.xbias.xcore.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xslow.xbias.xcore.xmn2.msky130_fd_pr__nfet_01v8[id]
save v(xfast.ydcp) v(xfast.ydcn) v(xfast.vcmy) v(xslow.ydcp) v(xslow.ydcn) v(xslow.vcmy)
tran 20n 120u uic
let mn2_fast = @m.xfast.xbias.xcore.xmn2.msky130_fd_pr__nfet_01v8[id]
let mn2_slow = @m.xslow.xbias.xcore.xmn2.msky130_fd_pr__nfet_01v8[id]
meas tran iref_fast find mn2_fast at=21u
meas tran iref_slow find mn2_slow at=120u
meas tran irep_fast find i(vrepf) at=21u
meas tran irep_slow find i(vreps) at=120u
let iref_ua = abs(iref_fast) * 1e6
if abs(iref_slow) < abs(iref_fast)
  let iref_ua = abs(iref_slow) * 1e6
end
let irep_ua = abs(irep_fast) * 1e6
if abs(irep_slow) < abs(irep_fast)
  let irep_ua = abs(irep_slow) * 1e6
end
echo "iref_ua = $&iref_ua"
echo "irep_ua = $&irep_ua"

* level shifter output common mode against VCMY, the larger error of the two ramps
let cm_fast = (v(xfast.ydcp) + v(xfast.ydcn))/2 - v(xfast.vcmy)
let cm_slow = (v(xslow.ydcp) + v(xslow.ydcn))/2 - v(xslow.vcmy)
meas tran shift_fast find cm_fast at=21u
meas tran shift_slow find cm_slow at=120u
let shift_cm_err_mv = shift_fast * 1e3
if abs(shift_slow) > abs(shift_fast)
  let shift_cm_err_mv = shift_slow * 1e3
end
echo "shift_cm_err_mv = $&shift_cm_err_mv"
.endc
.end
