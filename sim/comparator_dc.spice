twisq comparator: trip point of RAMP-VREF against INP-INN, saturation and tail margins

* supplies, the bias on its own supply
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
XBIAS vddb 0 vcmy vc vbp vbn twisq_bias

* filtered squarer outputs about VC through R_L
VINP inp_s 0 0.55
VINN inn_s 0 0.55
RLP inp_s inp 6k
RLN inn_s inn 6k

* ramp and reference
VREF vref_s 0 0.55
VRAMP ramp_s 0 0.55
RREF vref_s vref 1k
RRAMP ramp_s ramp 1k

XDUT vdd 0 inp inn ramp vref vbp cmp twisq_comparator
XLOAD cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1
CW_CMP cmp 0 5f

.control
alter vinp dc = 0.58
alter vinn dc = 0.52
op
let idd_ua = abs(i(vdd)) * 1e6
set idd_ua = $&idd_ua
let half = v(vdd) / 2
set half = $&half
set errmax = 0
set satmin = 1
set trip1 = 0
set trip3 = 0
set errmid = 0
set n = 0

* four input levels, each a coarse sweep of RAMP about the ideal trip and a fine one about the
* trip found
foreach va 0.01 0.03 0.06 0.11
  let vp = 0.55 + $va / 2
  let vn = 0.55 - $va / 2
  let lo = 0.55 + $va - 0.01
  let hi = 0.55 + $va + 0.01
  set vp = $&vp
  set vn = $&vn
  set lo = $&lo
  set hi = $&hi
  alter vinp dc = $vp
  alter vinn dc = $vn
  dc vramp $lo $hi 0.5m
  let vtrip = 0
  meas dc vtrip when v(cmp)=$half fall=1
  if vtrip > 0
    let flo = vtrip - 0.6m
    let fhi = vtrip + 0.6m
    set flo = $&flo
    set fhi = $&fhi
    dc vramp $flo $fhi 10u
    let vtrip = 0
    meas dc vtrip when v(cmp)=$half fall=1
  end
  if vtrip > 0
    let err = (vtrip - 0.55 - $va) * 1000
    set err = $&err
    echo "trip level $va V: RAMP-VREF = $&vtrip - 0.55, error $err mV"
    let aerr = abs(err)
    if aerr > $errmax
      set errmax = $&aerr
    end
    if $n = 0
      set trip1 = $&vtrip
    end
    if $n = 1
      set errmid = $err
    end
    set trip3 = $&vtrip
    let nn = $n + 1
    set n = $&nn
    * pair B at the trip point, one instance of each device
    set vt = $&vtrip
    alter vramp dc = $vt
    op
    let m1 = abs(@m.xdut.xmb1a.msky130_fd_pr__nfet_05v0_nvt[vds]) - abs(@m.xdut.xmb1a.msky130_fd_pr__nfet_05v0_nvt[vdsat])
    let m2 = abs(@m.xdut.xmb2a.msky130_fd_pr__nfet_05v0_nvt[vds]) - abs(@m.xdut.xmb2a.msky130_fd_pr__nfet_05v0_nvt[vdsat])
    let mm = m1
    if m2 < m1
      let mm = m2
    end
    if mm < $satmin
      set satmin = $&mm
    end
  end
end

* pair A's tail with its common mode at VC - 0.18 V (VC at its lower target, 0.50 V)
alter vramp dc = 0.55
alter vinp dc = 0.32
alter vinn dc = 0.32
op
let tm = abs(@m.xdut.xta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xta.msky130_fd_pr__nfet_01v8[vdsat])
let tail_mv = tm * 1000
set tail_mv = $&tail_mv

* the same at 0.35 V
alter vinp dc = 0.35
alter vinn dc = 0.35
op
let tm = abs(@m.xdut.xta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xta.msky130_fd_pr__nfet_01v8[vdsat])
let tail_035_mv = tm * 1000
set tail_035_mv = $&tail_035_mv

* pair A and its cascodes with the common mode at VC + 0.20 V (VC at its upper target, 0.60 V)
alter vinp dc = 0.80
alter vinn dc = 0.80
op
let a1 = abs(@m.xdut.xma1a.msky130_fd_pr__nfet_05v0_nvt[vds]) - abs(@m.xdut.xma1a.msky130_fd_pr__nfet_05v0_nvt[vdsat])
let a2 = abs(@m.xdut.xma2a.msky130_fd_pr__nfet_05v0_nvt[vds]) - abs(@m.xdut.xma2a.msky130_fd_pr__nfet_05v0_nvt[vdsat])
let am = a1
if a2 < a1
  let am = a2
end
let c1 = abs(@m.xdut.xca1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xca1.msky130_fd_pr__nfet_01v8[vdsat])
let c2 = abs(@m.xdut.xca2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xca2.msky130_fd_pr__nfet_01v8[vdsat])
if c1 < am
  let am = c1
end
if c2 < am
  let am = c2
end
let sat_a_high_mv = am * 1000
set sat_a_high_mv = $&sat_a_high_mv

* figures only when all four trips were found; the signed error is taken at 30 mV
if $n = 4
  let slope = ($trip3 - $trip1) / 0.1
  let sat_mv = $satmin * 1000
  echo "trip_err_mv = $errmid"
  echo "trip_err_max_mv = $errmax"
  echo "trip_slope = $&slope"
  echo "sat_margin_b_mv = $&sat_mv"
end
echo "tail_margin_mv = $tail_mv"
echo "tail_margin_035_mv = $tail_035_mv"
echo "sat_margin_a_high_mv = $sat_a_high_mv"
echo "idd_ua = $idd_ua"
.endc
.end
