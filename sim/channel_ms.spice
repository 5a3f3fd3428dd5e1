twisq channel_ms: 70.7 mV differential DC, then the 1 MHz sine of 100 mV peak (the same mean square)
* ngspice runs one co-simulated logic a process and loses it on reset, so one channel takes
* both inputs in turn. The DC holds to 14.7 us (two frames end between 6 us and then), and the sine
* starts there from zero phase.
.include spice/twisq_channel.spice
.param range_level=0 record_stop=34.45u
.include sim/channel_drive.spice

* DC step in series with the delayed sine, half on each leg
VDCP dcp cm pwl(0 0.03535 14.7u 0.03535 14.701u 0)
VDCN dcn cm pwl(0 -0.03535 14.7u -0.03535 14.701u 0)
VSIGP sigp dcp sin(0 0.05 1meg 14.7u 0 0)
VSIGN sign dcn sin(0 -0.05 1meg 14.7u 0 0)
.include sim/channel_record.spice
.end
