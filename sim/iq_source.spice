* pair sources: the channel's sine on a DC level on each input, Q's sine advanced by q_phase degrees
* the including deck sets sig_amp (peak), sig_freq, sig_dc (differential) and q_phase
VSIGPI sigp_i cm dc {sig_dc/2} sin({sig_dc/2} {sig_amp/2} {sig_freq} 0 0 0)
VSIGNI sign_i cm dc {-sig_dc/2} sin({-sig_dc/2} {-sig_amp/2} {sig_freq} 0 0 0)
VSIGPQ sigp_q cm dc {sig_dc/2} sin({sig_dc/2} {sig_amp/2} {sig_freq} 0 0 {q_phase})
VSIGNQ sign_q cm dc {-sig_dc/2} sin({-sig_dc/2} {-sig_amp/2} {sig_freq} 0 0 {q_phase})
