twisq iq_quad: quadrature 1 MHz sines, 100 mV peak, 1 kOhm differential each, wide range
.include spice/twisq_iq.spice
.param sig_amp=0.1 sig_freq=1meg sig_dc=0 q_phase=90 range_level=0 record_stop=21.7u
.include sim/iq_drive.spice
.include sim/iq_source.spice
.include sim/iq_record.spice
.end
