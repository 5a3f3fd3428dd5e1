logic_iq_smoke: twisq_logic_iq co-simulation, CMP_I rising in ramp clock 40 and CMP_Q in ramp clock 41
.include spice/twisq_logic_iq.spice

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

* CMP_I rises at 53.5 clocks (ramp clock 40) and CMP_Q a clock later, both falling in the next
* frame's reset clocks
Vcmpi cmpi_src 0 PULSE(0 {vdd} 1671.875n 1n 1n 2812.5n 4250n)
Rcmpi cmpi_src cmp_i 1k
Vcmpq cmpq_src 0 PULSE(0 {vdd} 1703.125n 1n 1n 2781.25n 4250n)
Rcmpq cmpq_src cmp_q 1k

Xlogic vddd 0 clk rst_n cmp_i cmp_q range ramp_rst range_sel code_i0 code_i1 code_i2 code_i3 code_i4
+ code_i5 code_i6 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 valid code_range twisq_logic_iq

.control
save clk ramp_rst valid code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 vddd
tran 0.1n 4.7u
let half = 0.5 * vecmax(v(vddd))

* a failed measure keeps the value set before it, so every bit starts at -1
let i0 = -1
let i1 = -1
let i2 = -1
let i3 = -1
let i4 = -1
let i5 = -1
let i6 = -1
let q0 = -1
let q1 = -1
let q2 = -1
let q3 = -1
let q4 = -1
let q5 = -1
let q6 = -1
meas tran i0 find v(code_i0) when v(valid)=$&half rise=1
meas tran i1 find v(code_i1) when v(valid)=$&half rise=1
meas tran i2 find v(code_i2) when v(valid)=$&half rise=1
meas tran i3 find v(code_i3) when v(valid)=$&half rise=1
meas tran i4 find v(code_i4) when v(valid)=$&half rise=1
meas tran i5 find v(code_i5) when v(valid)=$&half rise=1
meas tran i6 find v(code_i6) when v(valid)=$&half rise=1
meas tran q0 find v(code_q0) when v(valid)=$&half rise=1
meas tran q1 find v(code_q1) when v(valid)=$&half rise=1
meas tran q2 find v(code_q2) when v(valid)=$&half rise=1
meas tran q3 find v(code_q3) when v(valid)=$&half rise=1
meas tran q4 find v(code_q4) when v(valid)=$&half rise=1
meas tran q5 find v(code_q5) when v(valid)=$&half rise=1
meas tran q6 find v(code_q6) when v(valid)=$&half rise=1

if i0 ge 0 & i1 ge 0 & i2 ge 0 & i3 ge 0 & i4 ge 0 & i5 ge 0 & i6 ge 0
  let code_i = (i0 gt half) + 2*(i1 gt half) + 4*(i2 gt half) + 8*(i3 gt half) + 16*(i4 gt half) + 32*(i5 gt half) + 64*(i6 gt half)
  echo "code_i = $&code_i"
end
if q0 ge 0 & q1 ge 0 & q2 ge 0 & q3 ge 0 & q4 ge 0 & q5 ge 0 & q6 ge 0
  let code_q = (q0 gt half) + 2*(q1 gt half) + 4*(q2 gt half) + 8*(q3 gt half) + 16*(q4 gt half) + 32*(q5 gt half) + 64*(q6 gt half)
  echo "code_q = $&code_q"
end
.endc
.end
