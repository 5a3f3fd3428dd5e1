# Converter gain after the x overdrive moved to 0.2 V

The squarer needed VOV = 0.2 V to keep its y window open at ss_cold (see the y window note). The
replica current goes as VOV^2, so I_rep rose from 0.73 uA to 1.29 uA at tt while the squarer's full
scale stayed near 100 mV. The whole channel then read 22 to 30 at tt (channel bench, four frames),
against 40 to 90.

The unit diode of the ramp mirror went from ten to sixteen fingers and C_r from 9.8 pF to 17 pF,
which takes the conversion gain up by about 2.7 times. The channel now reads 57 to 73 at tt with
the input phase. We set the gain so that the 100 mV-peak sine, after the y coupling ratio (0.83
at tt, input_hp bench), reads near 65 at tt.
