* pair drive: supplies, 32 MHz clock, reset, range and two differential sources of 1 kOhm
* the including deck sets range_level and drives the source legs sigp_i, sign_i, sigp_q and sign_q against cm

* options, clock and controls as in sim/channel_drive.spice
.option xtrtol=7 klu chgtol=1e-13

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VOV vov 0 0.2

VCLK clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 15.425n 31.25n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
RRST rst_src rst_n 50
VRANGE range_src 0 {range_level}
RRANGE range_src range 50

* sources: common mode from VCMX, 500 Ohm a leg
ECM cm 0 vcmx 0 1
RSPI sigp_i inp_i 500
RSNI sign_i inn_i 500
RSPQ sigp_q inp_q 500
RSNQ sign_q inn_q 500

XIQ vdda vddd 0 inp_i inn_i inp_q inn_q vov vcmx clk rst_n range
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 valid code_range twisq_iq
