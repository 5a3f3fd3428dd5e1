twisq comparator: input-referred noise at the trip point, an estimate from .noise

* The comparator is biased open loop at its trip point with INP-INN = 60 mV. The differential
* output noise of its three resistor-loaded stages (F1-F2) is integrated from 1 kHz to 10 GHz,
* so over their own bandwidth, and divided by their gain from RAMP at 1 kHz. The fourth stage
* takes F1-F2 differentially, so the common-mode noise of the tails and the bias lines is left
* out. Source resistors are included. ngspice has no periodic noise analysis, so this is an
* estimate and is printed as one. The capacitance that RAMP sees is taken 10 mV below the trip.

* supplies, the bias on its own supply
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
XBIAS vddb 0 vcmy vc vbp vbn twisq_bias

* filtered squarer outputs about VC through R_L
VINP inp_s 0 0.58
VINN inn_s 0 0.52
RLP inp_s inp 6k
RLN inn_s inn 6k

* ramp and reference
VREF vref_s 0 0.55
VRAMP ramp_s 0 dc 0.61 ac 1
RREF vref_s vref 1k
RRAMP ramp_s ramp 1k

XDUT vdd 0 inp inn ramp vref vbp cmp twisq_comparator
XLOAD cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1
CW_CMP cmp 0 5f

.control
op
let half = v(vdd) / 2
set half = $&half

* trip point, coarse then fine
let vtrip = 0
dc vramp 0.605 0.615 0.2m
meas dc vtrip when v(cmp)=$half fall=1
if vtrip > 0
  let flo = vtrip - 0.3m
  let fhi = vtrip + 0.3m
  set flo = $&flo
  set fhi = $&fhi
  dc vramp $flo $fhi 2u
  let vtrip = 0
  meas dc vtrip when v(cmp)=$half fall=1
end
if vtrip > 0
  set vt = $&vtrip
  alter vramp dc = $vt

  * gain of the resistor-loaded stages from RAMP and their bandwidth
  ac dec 20 1k 10g
  let gmag = mag(v(xdut.f1) - v(xdut.f2))
  let a0 = 0
  let f3 = 0
  meas ac a0 find gmag at=1k
  let g3 = a0 / sqrt(2)
  meas ac f3 when gmag=g3 fall=1
  if f3 > 0
    set a0 = $&a0
    set f3 = $&f3
    * the integrated noise is the current plot afterwards; its number depends on the plots before
    noise v(xdut.f1, xdut.f2) vramp dec 20 1k 10g
    let vn_uv = onoise_total / $a0 * 1e6
    let f3_mhz = $f3 / 1e6
    echo "estimate from .noise: output noise of the resistor-loaded stages over their own bandwidth, referred to RAMP"
    echo "a0_linear_stages = $a0"
    echo "f3_linear_stages_mhz = $&f3_mhz"
    echo "vn_uv = $&vn_uv"
  end

  * RAMP's load, 10 mV below the trip
  let vlow = $vt - 0.01
  alter vramp dc = vlow
  ac lin 1 100k 100k
  let yim = imag(i(vramp))
  let c_ramp = abs(yim) / (2 * pi * 100e3) * 1e12
  echo "c_ramp_pf = $&c_ramp"
end
.endc
.end
