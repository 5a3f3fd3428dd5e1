twisq ramp: start-up of the switched-capacitor reference loop from the clock's first edge

* supplies, overdrive, the bias on its own supply
VDD vdd 0 {vdd}
VOV vov 0 0.2
VDDB vddb 0 {vdd}
XBIAS vddb 0 vcmy vc vbp vbn twisq_bias

* wide range, reset released, RAMP held at the middle of its swing
VSEL rsel 0 0
VRST rrst 0 0
VRAMP ramp 0 0.55
VCK ck_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 15.425n 31.25n)
RCK ck_src ck 50
XDUT vdd 0 vov vbp rsel rrst vcmx vref ramp ck twisq_ramp
CW_RAMP ramp 0 20f
CW_VREF vref 0 20f
CW_VCMX vcmx 0 40f
CW_CK ck 0 10f

.control
save i(vramp)
tran 2n 14u

* final value from the last 4 us, then 8-clock averages from the first edge
meas tran ifinal avg i(vramp) from=10u to=14u
let window = 8 * 31.25e-9
let tw = 10n
let settle = 0
let peak = 0
while tw < 10u
  let tend = tw + window
  set from = $&tw
  set to = $&tend
  meas tran iw avg i(vramp) from=$from to=$to
  let dev = (iw - ifinal) / ifinal * 100
  if abs(dev) > 2
    let settle = tend - 10n
  end
  if dev > peak
    let peak = dev
  end
  let tw = tend
end
let settle_us = settle * 1e6
let i_unit_na = abs(ifinal) / 4 * 1e9
echo "settle_us = $&settle_us"
echo "overshoot_pct = $&peak"
echo "unit_na = $&i_unit_na"
.endc
.end
