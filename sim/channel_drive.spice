* channel drive: supplies, 32 MHz clock, reset, range and a differential source of 1 kOhm
* the including deck sets range_level and drives the source legs sigp and sign against cm

* XSPICE cuts TRTOL to 1 once the logic is in. TRTOL = 7 and KLU, with a 2 ns step, ran the
* channel at tt in 2.2 minutes against 4.0 and read the same codes.
* CHGTOL = 0.1 pC keeps the small device charges switched at each clock edge from setting the step.
.option xtrtol=7 klu chgtol=1e-13

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VOV vov 0 0.2

* clock and controls, 200 ps edges through 50 Ohm
VCLK clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 15.425n 31.25n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
RRST rst_src rst_n 50
VRANGE range_src 0 {range_level}
RRANGE range_src range 50

* source: common mode from VCMX, 500 Ohm a leg; the deck sets the legs sigp and sign about cm
ECM cm 0 vcmx 0 1
RSP sigp inp 500
RSN sign inn 500

XCH vdda vddd 0 inp inn vov vcmx clk rst_n range
+ code0 code1 code2 code3 code4 code5 code6 valid code_range twisq_channel
