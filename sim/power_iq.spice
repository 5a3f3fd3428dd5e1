twisq power_iq: the pair's analog supply current while converting, quadrature 1 MHz sines, wide range
.include spice/twisq_iq.spice
.param sig_amp=0.1 sig_freq=1meg sig_dc=0 q_phase=90 range_level=0
.include sim/iq_drive.spice
.include sim/iq_source.spice
.save i(vdda) v(vdda)

.control
* print step 1 ns, step cap 10 ns
tran 1n 10.5u 0 10n
* one whole frame after the inputs have settled
meas tran idda avg i(vdda) from=6.2u to=10.45u
meas tran vsupply avg v(vdda) from=6.2u to=10.45u
if idda < 0
  let analog_mw = -idda * vsupply * 1e3
  echo "analog_mw = $&analog_mw"
end
.endc
.end
