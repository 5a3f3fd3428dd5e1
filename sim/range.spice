twisq converter: narrow-to-wide conversion-gain ratio from two DC levels per range

* supplies, overdrive, the bias on its own supply
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VOV vov 0 0.2
VDDB vddb 0 {vdd}
XBIAS vddb 0 vcmy vc vbp vbn twisq_bias

* squarer outputs as a DC level through R_L = 6 kOhm a leg about VC
VLP lp vc 0.015
VLN vc ln 0.015
RLP lp outp 6k
RLN ln outn 6k
XFILT outp outn filtp filtn 0 twisq_filter

* frame from the logic: a 4.5 us reset while the ramp's reference settles, a ramp, an 8-clock
* reset, the measured ramp
VRST rst_d 0 PWL(0 {vdd} 4.5u {vdd} 4.5002u 0 8.5u 0 8.5002u {vdd} 8.75u {vdd} 8.7502u 0)
VSEL sel_d 0 PULSE(0 0 0.1u 200p 200p 1 2)
XRSTBUF rst_d 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
XSELBUF sel_d 0 0 vddd vddd sel sky130_fd_sc_hd__buf_2

* 32 MHz clock for the ramp's switched-capacitor reference, 200 ps edges through 50 Ohm
VCK ck_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 15.425n 31.25n)
RCK ck_src clk 50
CW_CLK clk 0 10f

* converter
XRAMP vdda 0 vov vbp sel rst vcmx vref ramp clk twisq_ramp
XCMP vdda 0 filtp filtn ramp vref vbp cmp twisq_comparator
XLOAD vdda 0 ramp vref vbp twisq_rampload
XCMPINV cmp 0 0 vddd vddd cmpd sky130_fd_sc_hd__inv_1

* static copy of the comparator, set to each trip's operating point after the transient
* The decision delay is counted from the copy's static trip, so a gain error of the comparator,
* which scales both ranges alike, is not taken for a delay. The copy draws its own mismatch, so
* this figure holds for the nominal circuit only.
VSP sp 0 0.55
VSN sn 0 0.55
VSREF sref 0 0.55
VSRAMP sramp 0 0.55
XCMPS vdda 0 sp sn sramp sref vbp cmps twisq_comparator
XCMPSINV cmps 0 0 vddd vddd cmpsd sky130_fd_sc_hd__inv_1

* wire loads, estimates
CW_FILTP filtp 0 20f
CW_FILTN filtn 0 20f
CW_RAMP ramp 0 20f
CW_VREF vref 0 20f
CW_VCMX vcmx 0 40f
CW_CMP cmp 0 5f
CW_RST rst 0 10f
CW_SEL sel 0 10f

.control
op
let half = v(vdda) / 2
set half = $&half
set vddv = $&v(vdda)
set tclk = 31.25e-9
set found = 0

* wide range, then narrow, two levels each (differential, V)
foreach run 1 2 3 4
  if $run = 1
    set level = 0.015
    set selv = 0
  end
  if $run = 2
    set level = 0.050
    set selv = 0
  end
  if $run = 3
    set level = 0.00375
    set selv = $vddv
  end
  if $run = 4
    set level = 0.0125
    set selv = $vddv
  end
  let hl = $level / 2
  set hl = $&hl
  alter vlp dc = $hl
  alter vln dc = $hl
  alter @vsel[pulse] = [ 0 $selv 0.1u 200p 200p 1 2 ]
  tran 0.5n 12.75u 0 1n
  let tstart = 0
  let ttrip = 0
  meas tran tstart when v(rst)=$half fall=2
  meas tran ttrip when v(cmpd)=$half rise=1 td=8.76u
  let dr = v(ramp) - v(vref)
  let df = v(filtp) - v(filtn)
  meas tran resid find dr at=8.749u
  meas tran resid0 find dr at=4.499u
  let rse = (resid - resid0) * 1000
  set settle$run = $&rse
  meas tran va find df at=8.749u
  if ttrip > tstart
    if tstart > 8.7u
      let tr = ttrip - tstart
      set tr$run = $&tr
      set va$run = $&va
      let rmv = resid * 1000
      set resid$run = $&rmv
      let vcross = va
      meas tran tcross when dr=vcross rise=1 td=8.76u
      let dl = (ttrip - tcross) * 1e9
      set delay$run = $&dl

      * static trip at the levels of the trip instant, coarse, medium, then fine
      meas tran fpt find v(filtp) at=ttrip
      meas tran fnt find v(filtn) at=ttrip
      meas tran vrt find v(vref) at=ttrip
      set fpt = $&fpt
      set fnt = $&fnt
      set vrt = $&vrt
      let dft = fpt - fnt
      set dft = $&dft
      let slo = vrt + dft - 0.005
      let shi = vrt + dft + 0.005
      set slo = $&slo
      set shi = $&shi
      alter vsp dc = $fpt
      alter vsn dc = $fnt
      alter vsref dc = $vrt
      set tplot = $curplot
      dc vsramp $slo $shi 250u
      let vsc = 0
      meas dc vsc when v(cmps)=$half fall=1
      let mlo = vsc - 300u
      let mhi = vsc + 300u
      set mlo = $&mlo
      set mhi = $&mhi
      dc vsramp $mlo $mhi 10u
      let vsm = 0
      meas dc vsm when v(cmps)=$half fall=1
      let flo = vsm - 12u
      let fhi = vsm + 12u
      set flo = $&flo
      set fhi = $&fhi
      dc vsramp $flo $fhi 1u
      let vst = 0
      meas dc vst when v(cmps)=$half fall=1
      set vst = $&vst
      setplot $tplot
      let es = $vst - $vrt - $dft
      set es = $&es
      let esu = $es * 1e6
      set static$run = $&esu

      * decision delay, from the instant the inputs reach the static trip
      let ein = dr - df
      meas tran tstat when ein=$es rise=1 td=8.76u
      let dd = (ttrip - tstat) * 1e9
      set ddec$run = $&dd
      let nf = $found + 1
      set found = $&nf
    end
  end
  * ramp slope over the middle of the measured ramp
  meas tran r1 find dr at=9.25u
  meas tran r2 find dr at=12.25u
  let sl = (r2 - r1) / 3
  set slope$run = $&sl
end

* gains in codes per mV; the reset pedestal and the comparator delay cancel in each slope
if $found = 4
  let gw = ($tr2 - $tr1) / $tclk / (($va2 - $va1) * 1000)
  let gn = ($tr4 - $tr3) / $tclk / (($va4 - $va3) * 1000)
  let ratio = gn / gw
  let code_low = $tr1 / $tclk
  echo "gain_wide_code_per_mv = $&gw"
  echo "gain_narrow_code_per_mv = $&gn"
  echo "gain_ratio = $&ratio"
  echo "slope_wide_v_per_us = $slope1"
  echo "slope_narrow_v_per_us = $slope3"
  echo "reset_residual_wide_mv = $resid2"
  echo "reset_residual_narrow_mv = $resid4"
  echo "reset_settle_err_wide_mv = $settle2"
  echo "reset_settle_err_narrow_mv = $settle4"
  echo "trip_wide_low_clocks = $&code_low"
  echo "delay_wide_ns = $delay1"
  echo "delay_wide_high_ns = $delay2"
  echo "delay_narrow_ns = $delay3"
  echo "delay_narrow_high_ns = $delay4"
  echo "static_trip_err_wide_uv = $static1"
  echo "static_trip_err_wide_high_uv = $static2"
  echo "static_trip_err_narrow_uv = $static3"
  echo "static_trip_err_narrow_high_uv = $static4"
  echo "decision_delay_wide_ns = $ddec1"
  echo "decision_delay_wide_high_ns = $ddec2"
  echo "decision_delay_narrow_ns = $ddec3"
  echo "decision_delay_narrow_high_ns = $ddec4"

  * change of the decision delay between the two levels of a range, the worse range
  let dsw = abs($ddec2 - $ddec1)
  let dsn = abs($ddec4 - $ddec3)
  let dshift = dsw
  if dsn > dsw
    let dshift = dsn
  end
  echo "delay_shift_wide_ns = $&dsw"
  echo "delay_shift_narrow_ns = $&dsn"
  echo "delay_shift_ns = $&dshift"
end
.endc
.end
