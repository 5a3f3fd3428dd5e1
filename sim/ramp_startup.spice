twisq ramp: the switched-capacitor reference started with the supply, ramps of 1 us and 100 us

* CHGTOL = 0.1 pC and a 10 ns step cap, as in the channel decks, take about a quarter off the run.
* At ff_hot the figure then reads one 8-clock window later (13.23 against 12.98 us).
.option klu chgtol=1e-13
.param tramp=1u

* supply and overdrive ramp from zero
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VOV vov 0 pwl(0 0 {tramp} 0.2)

* bias, ramp and comparator as in the channel, on the wide range as in the first frame
* The comparator's other pair sits at rest on VC.
XBIAS vdd 0 vcmy vc vbp vbn twisq_bias
XRAMP vdd 0 vov vbp 0 rst_a vcmx vref ramp ck_a twisq_ramp
XCMP vdd 0 vc vc ramp vref vbp cmp twisq_comparator
XLOAD vdd 0 ramp vref vbp twisq_rampload
XCMPINV cmp 0 0 vdd vdd cmp_d sky130_fd_sc_hd__inv_1

* clock from the start, 200 ps edges through 50 Ohm
VCK ck_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 15.425n 31.25n)
RCK ck_src ck 50

* RAMP_RST as the conversion control drives it, with RST_N released 100 ns after the supply is up.
* The first frame starts on the second clock edge after RST_N rises, and its ramp 8 clocks later.
* Edges come 0.4 ns after CLK's, as from the logic's flip-flops and bridge.
.param first_edge={ceil((tramp + 90n) / 31.25n)}
VRST rst_d 0 pulse({vdd} 0 {10.4n + (first_edge + 9) * 31.25n} 0.2n 0.2n {128 * 31.25n - 0.2n} {136 * 31.25n})

* kit buffers on the ramping supply
XCLKBUF ck 0 0 vdd vdd ck_a sky130_fd_sc_hd__buf_2
XRSTBUF rst_d 0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_2

* wire loads as in the channel
CW_RAMP ramp 0 20f
CW_VREF vref 0 20f
CW_CMP cmp 0 5f
CW_RST rst_a 0 10f
CW_CLK ck_a 0 10f

.control
set settle = 0
set failed = 0
set final = 0

foreach ramp 1e-6 1e-4
  alterparam tramp = $ramp
  reset
  save @m.xramp.xcore.xpu1.msky130_fd_pr__pfet_01v8[id]
  let tstop = $ramp + 25e-6
  set tstop = $&tstop
  tran 5n $tstop 0 10n uic
  let unit = abs(@m.xramp.xcore.xpu1.msky130_fd_pr__pfet_01v8[id])

  * last frame (136 clocks)
  * A unit whose reference never started carries leakage alone, far under 1 nA, so the run gives
  * no figure. Both runs are judged against the last frame of the 1 us ramp, so a run that ends
  * in another state never settles.
  let tfinal = $tstop - 136 * 31.25e-9
  set tfinal = $&tfinal
  let ilast = 0
  meas tran ilast avg unit from=$tfinal to=$tstop
  if ilast < 1e-9
    set failed = 1
  end
  if $final = 0
    set final = $&ilast
  end
  let ifinal = $final

  * 8-clock averages from the clock edge before the supply is up
  let window = 8 * 31.25e-9
  let tw = 10e-9 + floor(($ramp - 10e-9) / 31.25e-9) * 31.25e-9
  let tlast = $ramp
  while tw + window <= $tstop
    let tend = tw + window
    set from = $&tw
    set to = $&tend
    let iw = -1
    meas tran iw avg unit from=$from to=$to
    if abs(iw - ifinal) > 0.02 * ifinal
      let tlast = tend
    end
    let tw = tend
  end

  let after_us = (tlast - $ramp) * 1e6
  let last_na = ilast * 1e9
  echo "supply ramp $ramp s: out of 2 % until $&after_us us after it, last frame $&last_na nA"
  if after_us > $settle
    set settle = $&after_us
  end
end

* A failed measurement gives no figure, so the row fails.
if $failed = 0
  echo "settle_us = $settle"
end
.endc
.end
