model converter: ramp from its release and the comparator's decision, at one DC level on one range

* the bench sets converter_range, 0 for the wide range and 1 for the narrow one
.csparam converter_range={converter_range}

* supplies, overdrive, the bias on its own supply
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VOV vov 0 0.2
VDDB vddb 0 {vdd}
XBIAS vddb 0 vcmy vc vbp vbn twisq_bias

* filter level as a DC step about VC through R_L = 6 kOhm a leg
VLP lp vc 0
VLN vc ln 0
RLP lp outp 6k
RLN ln outn 6k
XFILT outp outn filtp filtn 0 twisq_filter

* 32 MHz clock as in the channel, 200 ps edges through 50 Ohm
VCK ck_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 15.425n 31.25n)
RCK ck_src clk 50
XCLKBUF clk 0 0 vddd vddd clk_a sky130_fd_sc_hd__buf_2

* RAMP_RST falls 300 ps after clock edge 150 (4.6976 us), as the logic's output would
* A full frame (released at edge 14, reset again at edge 142) runs first. Each reset dumps the
* charge on RAMP's gate loads into VREF, and a ramp that follows a long reset lacks that kick and
* runs about 2 % slow on the narrow range, unlike every frame of the channel after its first.
VRST rst_d 0 PWL(0 {vdd} 447.9n {vdd} 448.1n 0 4447.9n 0 4448.1n {vdd} 4.6979u {vdd} 4.6981u 0)
VSEL sel_d 0 0
XRSTBUF rst_d 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
XSELBUF sel_d 0 0 vddd vddd sel sky130_fd_sc_hd__buf_2

* converter
XRAMP vdda 0 vov vbp sel rst vcmx vref ramp clk_a twisq_ramp
XCMP vdda 0 filtp filtn ramp vref vbp cmp twisq_comparator
XLOAD vdda 0 ramp vref vbp twisq_rampload
XCMPINV cmp 0 0 vddd vddd cmpd sky130_fd_sc_hd__inv_1

* static copy of the comparator, set to the trip's operating point after the transient
VSP sp 0 0.55
VSN sn 0 0.55
VSREF sref 0 0.55
VSRAMP sramp 0 0.55
XCMPS vdda 0 sp sn sramp sref vbp cmps twisq_comparator
XCMPSINV cmps 0 0 vddd vddd cmpsd sky130_fd_sc_hd__inv_1

* wire loads as in the channel
CW_FILTP filtp 0 20f
CW_FILTN filtn 0 20f
CW_RAMP ramp 0 20f
CW_VREF vref 0 20f
CW_VCMX vcmx 0 40f
CW_CMP cmp 0 5f
CW_RST rst 0 10f
CW_SEL sel 0 10f
CW_CLK clk_a 0 10f

.control
save ramp vref filtp filtn cmpd rst vdda cmps
op
let half = v(vdda) / 2
set half = $&half
set vddv = $&v(vdda)

* about code 64 on either range
if converter_range = 0
  set level = 0.037
  set selv = 0
  set record = converter_wide.raw
  set name = wide
else
  set level = 0.00925
  set selv = $vddv
  set record = converter_narrow.raw
  set name = narrow
end
let hl = $level / 2
set hl = $&hl
alter vlp dc = $hl
alter vln dc = $hl
alter vsel dc = $selv
tran 0.5n 8.8u 4.5u 1n
let dr = v(ramp) - v(vref)
let df = v(filtp) - v(filtn)
write $record dr df v(cmpd) v(rst)

* static trip at the levels of the trip instant, coarse, medium, then fine
let ttrip = 0
meas tran ttrip when v(cmpd)=$half rise=1 td=4.7u
if ttrip > 4.7u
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
  let offset = vst - $vrt - $dft
  echo "offset_$name = $&offset"
end
.endc
.end
