twisq back end: the pair's shared ramp with I and Q beside the channel's ramp with its dummy pair B

* Frames 1 to 4 run on the crosstalk range (xtalk_range 1 narrow, 0 wide) with Q at a fixed level
* and I stepped through its cases. Frames 5 and 6 run on the other range, and frames 4 and 6 give
* the slopes, each the second frame or later on its range.
* Three frames run uncounted before frame 1, with I at frame 1's level. Each reset dumps RAMP's
* charge on its gate loads into VREF, so the first frame after a long reset ramps about 2 % slower
* than the frames that follow. Counting from the fourth frame (13.4 us) also leaves the reference
* its settling time. The channel's comparator repeats Q's case in every frame on a ramp of its own,
* so the spread of its edge reads the drift that is left: under 0.01 ns at tt, 0.17 ns at ss_cold
* and 0.03 ns at ff_hot.
.option klu chgtol=1e-13
.param xtalk_range=1 settle_frames=3
.param tclk=31.25n
.param scale={xtalk_range > 0.5 ? 1 : 4}

* levels at the filter input, differential, for the narrow range (four times these on the wide one)
* Q sits near mid-scale (its edge 41, 54 and 70 clocks after the release at ss_cold, tt and
* ff_hot). I 0.48 mV below it trips 2.5 to 4.4 clocks ahead, and 26 mV lies above the ramp's end at
* every corner.
.param level_q={7.5m * scale}
.param level_below={7.02m * scale}
.param level_full={26m * scale}

* frame releases, RAMP_RST falling 0.4 ns after a clock edge
.param frame={136 * tclk}
.param release0={10.4n + 20 * tclk}
.param release1={settle_frames * frame + release0}
.param release5={release1 + 4 * frame}
.param release6={release1 + 5 * frame}

* I moves to its next case 88 clocks into a frame, after Q's edge, so that its filter settles
* for 56 clocks and the next frame's trip. Order: below Q, Q's level, zero, full scale.
* Below Q comes first because its level settles from the operating point. A step into it fell
* 0.07 mV short at ss_cold, where the filter's slow pole is near 1.2 us.
.param change={88 * tclk}
.param step1={release1 + change}
.param step2={step1 + frame}
.param step3={step2 + frame}

* range select: the crosstalk range, then the other one from frame 5's reset
.param sel_x={xtalk_range * vdd}
.param sel_6={(1 - xtalk_range) * vdd}
.param sel_step={release5 - 8 * tclk}

.csparam xtalk_range={xtalk_range}
.csparam tclk={tclk}
.csparam release1={release1}
.csparam frame={frame}
.csparam change={change}
.csparam tstop={release6 + 114 * tclk}
.csparam half={vdd / 2}

* supplies, overdrive, one bias for each top
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VOV vov 0 0.2
XBIASP vdda 0 vcmyp vcp vbpp vbnp twisq_bias
XBIASC vdda 0 vcmyc vcc vbpc vbnc twisq_bias

* one 32 MHz clock, 200 ps edges through 50 Ohm
VCK ck_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 15.425n {tclk})
RCK ck_src clk 50

* frame pattern from the logic, 8 clocks of reset and 128 of ramp
VRST rst_d 0 pulse({vdd} 0 {release0} 0.2n 0.2n {128 * tclk - 0.2n} {frame})
VSEL sel_d 0 pwl(0 {sel_x} {sel_step} {sel_x} {sel_step + 0.2n} {sel_6})

* kit buffers, one set for each top
XCKBUFP clk 0 0 vddd vddd clkp sky130_fd_sc_hd__buf_2
XRSTBUFP rst_d 0 0 vddd vddd rstp sky130_fd_sc_hd__buf_2
XSELBUFP sel_d 0 0 vddd vddd selp sky130_fd_sc_hd__buf_2
XCKBUFC clk 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_2
XRSTBUFC rst_d 0 0 vddd vddd rstc sky130_fd_sc_hd__buf_2
XSELBUFC sel_d 0 0 vddd vddd selc sky130_fd_sc_hd__buf_2

* the pair: one ramp, I and Q
XRAMPP vdda 0 vov vbpp selp rstp vcmxp vrefp rampp clkp twisq_ramp
XCMPI vdda 0 filtpi filtni rampp vrefp vbpp cmpi twisq_comparator
XCMPQ vdda 0 filtpq filtnq rampp vrefp vbpp cmpq twisq_comparator
XINVI cmpi 0 0 vddd vddd cmpid sky130_fd_sc_hd__inv_1
XINVQ cmpq 0 0 vddd vddd cmpqd sky130_fd_sc_hd__inv_1

* the channel's back end: one ramp, its comparator and the dummy pair B
XRAMPC vdda 0 vov vbpc selc rstc vcmxc vrefc rampc clkc twisq_ramp
XCMPC vdda 0 filtpc filtnc rampc vrefc vbpc cmpc twisq_comparator
XLOADC vdda 0 rampc vrefc vbpc twisq_rampload
XINVC cmpc 0 0 vddd vddd cmpcd sky130_fd_sc_hd__inv_1

* filter levels through R_L = 6 kOhm a leg about VC
VQP lpq vcp {level_q / 2}
VQN vcp lnq {level_q / 2}
RQP lpq outpq 6k
RQN lnq outnq 6k
XFILTQ outpq outnq filtpq filtnq 0 twisq_filter

VIP lpi vcp pwl(0 {level_below / 2} {step1} {level_below / 2} {step1 + 1n} {level_q / 2}
+ {step2} {level_q / 2} {step2 + 1n} 0 {step3} 0 {step3 + 1n} {level_full / 2})
VIN vcp lni pwl(0 {level_below / 2} {step1} {level_below / 2} {step1 + 1n} {level_q / 2}
+ {step2} {level_q / 2} {step2 + 1n} 0 {step3} 0 {step3 + 1n} {level_full / 2})
RIP lpi outpi 6k
RIN lni outni 6k
XFILTI outpi outni filtpi filtni 0 twisq_filter

VCP lpc vcc {level_q / 2}
VCN vcc lnc {level_q / 2}
RCP lpc outpc 6k
RCN lnc outnc 6k
XFILTC outpc outnc filtpc filtnc 0 twisq_filter

* wire loads, estimates as in the channel
CW_FILTPI filtpi 0 20f
CW_FILTNI filtni 0 20f
CW_FILTPQ filtpq 0 20f
CW_FILTNQ filtnq 0 20f
CW_FILTPC filtpc 0 20f
CW_FILTNC filtnc 0 20f
CW_RAMPP rampp 0 20f
CW_VREFP vrefp 0 20f
CW_RAMPC rampc 0 20f
CW_VREFC vrefc 0 20f
CW_VCMXP vcmxp 0 40f
CW_VCMXC vcmxc 0 40f
CW_CMPI cmpi 0 5f
CW_CMPQ cmpq 0 5f
CW_CMPC cmpc 0 5f
CW_RSTP rstp 0 10f
CW_RSTC rstc 0 10f
CW_SELP selp 0 10f
CW_SELC selc 0 10f
CW_CLKP clkp 0 10f
CW_CLKC clkc 0 10f

.control
set half = $&half
set tclk = $&tclk
set change = $&change
set xtalk_range = $&xtalk_range
set release1 = $&release1
set frame = $&frame
* The step cap is 2 ns, not the channel decks' 10 ns. At 10 ns the edges read 1.45 ns apart
* where they read within 0.01 ns at 2 ns, in the same run time.
save v(cmpi) v(cmpq) v(cmpc) v(rampp) v(vrefp) v(rampc) v(vrefc) v(rstp)
tran 1n $&tstop 0 2n
let pair = v(rampp) - v(vrefp)
let chan = v(rampc) - v(vrefc)
set fail = 0

* Q's and the channel's edges after each release, frames 1 to 4
let qedge = vector(4)
let cedge = vector(4)
let release = vector(4)
foreach k 1 2 3 4
  let tr = 0
  let tq = 0
  let tc = 0
  let near = $release1 + ($k - 1) * $frame - 4 * $tclk
  set near = $&near
  meas tran tr when v(rstp)=$half fall=1 td=$near
  let from = tr + 1n
  set from = $&from
  meas tran tq when v(cmpq)=$half fall=1 td=$from
  meas tran tc when v(cmpc)=$half fall=1 td=$from
  let index = $k - 1
  let release[index] = tr
  let qedge[index] = (tq - tr) * 1e9
  let cedge[index] = (tc - tr) * 1e9

  * Q's edge must come before I moves to its next case
  if tq <= tr
    set fail = 1
  end
  if tq - tr >= $change
    set fail = 1
  end
  if tc <= tr
    set fail = 1
  end
end

* I's cases, each checked against Q's edge
* Frame 1: I trips 2 to 5 clocks ahead. Frame 2: I at Q's level, within one clock of Q.
* Frame 3: I at zero, tripped 16 clocks after the release. Frame 4: I high until the frame ends.
let lead = vector(2)
foreach k 1 2
  let index = $k - 1
  let from = release[index] + 1n
  set from = $&from
  let ti = 0
  meas tran ti when v(cmpi)=$half fall=1 td=$from
  let lead[index] = (release[index] + qedge[index] * 1e-9 - ti) / $tclk
end
if lead[0] < 2
  set fail = 1
end
if lead[0] > 5
  set fail = 1
end
if abs(lead[1]) > 1
  set fail = 1
end
let at = release[2] + 16 * $tclk
set at = $&at
meas tran izero find v(cmpi) at=$at
if izero > $half
  set fail = 1
end
let from = release[3] + 1n
let to = release[3] + 127 * $tclk
set from = $&from
set to = $&to
meas tran ifull min v(cmpi) from=$from to=$to
if ifull < $half
  set fail = 1
end

* ramp slopes over the middle of the ramp, frame 4 on the crosstalk range and frame 6 on the other
* Each reset kicks VREF by the charge on RAMP's gate loads, so the first frame on a range starts
* with the kick of the other range's ramp end. Frame 5 lets that pass.
let slope = vector(4)
foreach k 4 6
  let tr = 0
  let near = $release1 + ($k - 1) * $frame - 4 * $tclk
  set near = $&near
  meas tran tr when v(rstp)=$half fall=1 td=$near
  let t1 = tr + 0.5u
  let t2 = tr + 3.5u
  set t1 = $&t1
  set t2 = $&t2
  meas tran p1 find pair at=$t1
  meas tran p2 find pair at=$t2
  meas tran c1 find chan at=$t1
  meas tran c2 find chan at=$t2
  let index = $k - 4
  let slope[index] = (p2 - p1) / 3
  let slope[index + 1] = (c2 - c1) / 3
end

* the slopes: pair and channel on the crosstalk range, then on the other
let narrow = 0
let wide = 2
if $xtalk_range = 0
  let narrow = 2
  let wide = 0
end
let pair_narrow = slope[narrow]
let chan_narrow = slope[narrow + 1]
let pair_wide = slope[wide]
let chan_wide = slope[wide + 1]

* .meas keeps seven digits, so edges after 10 us are read to 0.01 ns
if $fail = 0
  let spread = floor((vecmax(qedge) - vecmin(qedge)) * 1000 + 0.5) / 1000
  let cspread = floor((vecmax(cedge) - vecmin(cedge)) * 1000 + 0.5) / 1000
  let match_narrow = (pair_narrow / chan_narrow - 1) * 100
  let match_wide = (pair_wide / chan_wide - 1) * 100
  let ratio = pair_wide / pair_narrow
  echo "xtalk_edge_ns = $&spread"
  echo "channel_edge_spread_ns = $&cspread"
  let q1 = qedge[0]
  let q2 = qedge[1]
  let q3 = qedge[2]
  let q4 = qedge[3]
  let below = lead[0]
  let level = lead[1]
  echo "q_edge_below_ns = $&q1"
  echo "q_edge_level_ns = $&q2"
  echo "q_edge_zero_ns = $&q3"
  echo "q_edge_full_ns = $&q4"
  echo "i_lead_below_clocks = $&below"
  echo "i_lead_level_clocks = $&level"
  echo "ramp_match_narrow_pct = $&match_narrow"
  echo "ramp_match_wide_pct = $&match_wide"
  echo "range_ratio = $&ratio"
  echo "slope_pair_narrow_v_per_us = $&pair_narrow"
  echo "slope_pair_wide_v_per_us = $&pair_wide"
  echo "slope_channel_narrow_v_per_us = $&chan_narrow"
  echo "slope_channel_wide_v_per_us = $&chan_wide"
else
  echo "backend: a case missed its window, no figures"
  foreach k 0 1 2 3
    let q = qedge[$k]
    let c = cedge[$k]
    echo "frame $k: Q's edge $&q ns, the channel's $&c ns"
  end
  foreach k 0 1
    let l = lead[$k]
    echo "frame $k: I ahead of Q by $&l clocks"
  end
end
.endc
.end
