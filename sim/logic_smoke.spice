logic_smoke: twisq_logic co-simulation, CMP rising in the middle of ramp clock 40
.include spice/twisq_logic.spice

* supplies
Vddd vddd 0 {vdd}

* 32 MHz clock, its rising edges cross vdd/2 at n*31.25 ns + 0.25 ns
Vclk clk_src 0 PULSE(0 {vdd} 0 0.5n 0.5n 30.75n 31.25n)
Rclk clk_src clk 50

* Reset released at 100 ns. The logic's reset synchroniser frees the frame counter at the clock
* edge of 156 ns, so ramp clock k runs from (13 + k) * 31.25 ns.
Vrst rst_src 0 PWL(0 0 100n 0 101n {vdd})
Rrst rst_src rst_n 1k

* wide range
Vrange range_src 0 0
Rrange range_src range 1k

* CMP rises at 53.5 clocks (ramp clock 40) and falls in the next frame's reset clocks
Vcmp cmp_src 0 PULSE(0 {vdd} 1671.875n 1n 1n 2812.5n 4250n)
Rcmp cmp_src cmp 1k

Xlogic vddd 0 clk rst_n cmp range ramp_rst range_sel code0 code1 code2 code3 code4 code5 code6 valid
+ code_range twisq_logic

.control
save clk ramp_rst valid code0 code1 code2 code3 code4 code5 code6 vddd
tran 0.1n 4.7u
let half = 0.5 * vecmax(v(vddd))

* a failed measure keeps the value set before it, so every bit starts at -1
let b0 = -1
let b1 = -1
let b2 = -1
let b3 = -1
let b4 = -1
let b5 = -1
let b6 = -1
meas tran b0 find v(code0) when v(valid)=$&half rise=1
meas tran b1 find v(code1) when v(valid)=$&half rise=1
meas tran b2 find v(code2) when v(valid)=$&half rise=1
meas tran b3 find v(code3) when v(valid)=$&half rise=1
meas tran b4 find v(code4) when v(valid)=$&half rise=1
meas tran b5 find v(code5) when v(valid)=$&half rise=1
meas tran b6 find v(code6) when v(valid)=$&half rise=1

if b0 ge 0 & b1 ge 0 & b2 ge 0 & b3 ge 0 & b4 ge 0 & b5 ge 0 & b6 ge 0
  let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half)
  echo "code = $&code"
end
.endc
.end
