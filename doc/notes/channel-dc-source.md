# DC input lost in the channel's source

Once the y path carried DC, channel_dc still read code 0 at tt, ss_cold and ff_hot, while the filter
read 80 mV for 100 mV DC in an operating-point check of the same path. A transient probe of the
channel (tt) showed INP - INN at zero, not 100 mV.

The shared source (sim/channel_source.spice) gave each leg a DC value and a SIN whose offset was 0.
ngspice uses the DC value for the operating point only. In a transient, a SIN source takes its own
offset, so the DC part dropped to zero at the first time step, and channel_dc fed nothing.

The SIN offset is now the same half of sig_dc. channel_dc then read 127 at tt, ss_cold and ff_hot
(four frames each, schematic with the drawn squarer extracted). The sine benches had sig_dc at 0
and were not affected.
