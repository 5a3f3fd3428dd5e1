twisq channel_dc: 100 mV differential DC, 1 kOhm differential, wide range
.include spice/twisq_channel.spice
.param sig_amp=0 sig_freq=1meg sig_dc=0.1 range_level=0 record_stop=13.2u
.include sim/channel_drive.spice
.include sim/channel_source.spice
.include sim/channel_record.spice
.end
