twisq comparator: input-referred noise at the trip point, an estimate from .noise

* The comparator is biased open loop at its trip point with INP-INN = 60 mV. The first stage's
* output noise is integrated from 1 kHz to 10 GHz, so over its own bandwidth, and divided by
* its gain from RAMP at 1 kHz. Source resistors are included. ngspice has no periodic noise
* analysis, so this is an estimate and is printed as one.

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

* trip point
let vtrip = 0
dc vramp 0.60 0.62 2u
meas dc vtrip when v(cmp)=$half fall=1
if vtrip > 0
  set vt = $&vtrip
  alter vramp dc = $vt

  * first stage gain from RAMP and its bandwidth
  ac dec 20 1k 10g
  let gmag = mag(v(xdut.d2))
  let a0 = 0
  let f3 = 0
  meas ac a0 find gmag at=1k
  let g3 = a0 / sqrt(2)
  meas ac f3 when gmag=g3 fall=1
  if f3 > 0
    set a0 = $&a0
    set f3 = $&f3
    noise v(xdut.d2) vramp dec 20 1k 10g
    setplot noise2
    let vn_uv = onoise_total / $a0 * 1e6
    let f3_mhz = $f3 / 1e6
    echo "estimate from .noise: first stage output noise over its own bandwidth, referred to its input"
    echo "a0_first_stage = $a0"
    echo "f3_first_stage_mhz = $&f3_mhz"
    echo "vn_uv = $&vn_uv"
  end
end
.endc
.end
