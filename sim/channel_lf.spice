twisq channel_lf: 50 kHz sine, 100 mV peak, wide range, comparator common-mode headroom
.include spice/twisq_channel.spice
.param sig_amp=0.1 sig_freq=50k sig_dc=0 range_level=0
.include sim/channel_drive.spice
.include sim/channel_source.spice
.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xch.filtp) v(xch.filtn)
.save v(xch.xcmp.sa) @m.xch.xcmp.xta.msky130_fd_pr__nfet_01v8[vdsat]

.control
* print step 2 ns, step cap 10 ns
tran 2n 26.5u 0 10n
let cm = (v(xch.filtp) + v(xch.filtn)) / 2
meas tran cm_max_v max cm from=6u to=26.5u
meas tran cm_min_v min cm from=6u to=26.5u

* pair A's tail device, V_DS less V_dsat, over one whole period of the tone once the filter has settled
let margin = v(xch.xcmp.sa) - abs(@m.xch.xcmp.xta.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mmin min margin from=6u to=26.5u
let tail_margin_mv = mmin * 1000
echo "tail_margin_mv = $&tail_margin_mv"
let valid = v(valid)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
let code6 = v(code6)
write channel.raw time valid code0 code1 code2 code3 code4 code5 code6
.endc
.end
