model front end: DC sweep and AC responses (after sim/model/front_end.spice)

* the sine is off here
.param tone_amp=0 tone_freq=1meg

.control
save outp outn filtp filtn inp inn yp yn vin
dc VIN -0.1 0.1 0.005
let out = v(outp) - v(outn)
let filt = v(filtp) - v(filtn)
write front_dc.raw out filt

* y over x at zero input
ac dec 20 10 20meg
let x = v(inp) - v(inn)
let y = v(yp) - v(yn)
write front_ac_y.raw x y

* the filter from its input, driven by a current into the output nodes, input at rest
alter @VIN[acmag] = 0
alter @IZ[acmag] = 1
ac dec 20 10 20meg
let out = v(outp) - v(outn)
let filt = v(filtp) - v(filtn)
write front_ac_z.raw out filt
.endc
.end
