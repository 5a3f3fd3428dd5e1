twisq iq_match: the same 70.7 mV differential DC on I and Q, 1 kOhm differential each, wide range
.include spice/twisq_iq.spice
.param sig_amp=0 sig_freq=1meg sig_dc=0.0707 q_phase=0 range_level=0 record_stop=13.2u
.include sim/iq_drive.spice
.include sim/iq_source.spice
.include sim/iq_record.spice
.end
