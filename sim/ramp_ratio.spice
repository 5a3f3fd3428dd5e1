twisq ramp: wide-to-narrow ramp current ratio

* supplies, the bias on its own supply
VDD vdd 0 {vdd}
VOV vov 0 0.2
VDDB vddb 0 {vdd}
XBIAS vddb 0 vcmy vc vbp vbn twisq_bias

* wide range to 8 us, then narrow, reset released
* RAMP follows VREF 1 mV above it, so no current flows in C_r when the steered units move VREF.
VSEL rsel 0 pwl(0 0 8u 0 8.2u {vdd})
VRST rrst 0 0
ERAMP rampe 0 vref 0 1
VRAMP ramp rampe 0.001
* 32 MHz clock for the switched-capacitor reference, 200 ps edges through 50 Ohm
VCK ck_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 15.425n 31.25n)
RCK ck_src ck 50
XDUT vdd 0 vov vbp rsel rrst vcmx vref ramp ck twisq_ramp
CW_RAMP ramp 0 20f
CW_VREF vref 0 20f
CW_VCMX vcmx 0 40f

.control
* each current averaged over 2 us once the reference has settled
tran 2n 14u
meas tran iwide avg i(vramp) from=6u to=8u
meas tran inarrow avg i(vramp) from=12u to=14u
meas tran vref_a find v(vref) at=12u
meas tran vref_b find v(vref) at=14u
set iwide = $&iwide
set inarrow = $&inarrow

let ratio = $iwide / $inarrow
let iw_na = abs($iwide) * 1e9
let in_na = abs($inarrow) * 1e9
let drift_uv = abs(vref_b - vref_a) * 1e6
echo "iwide_na = $&iw_na"
echo "inarrow_na = $&in_na"
echo "current_ratio = $&ratio"
echo "vref_drift_uv = $&drift_uv"
.endc
.end
