* channel source: a sine on a DC level, differential, half on each leg
* the including deck sets sig_amp (peak), sig_freq and sig_dc (differential)
VSIGP sigp cm dc {sig_dc/2} sin({sig_dc/2} {sig_amp/2} {sig_freq} 0 0 0)
VSIGN sign cm dc {-sig_dc/2} sin({-sig_dc/2} {-sig_amp/2} {sig_freq} 0 0 0)
