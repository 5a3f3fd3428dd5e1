# Model converter after the dummy pair B

With the dummy pair B on the channel's ramp and C_r at 90.25 um, the model bench at tt read a
largest code difference of 3 against the transistor channel and against the pair (`signoff sim` of
model at tt on commit e13c76a), where it had read 1 on the same bench before the dummy. The
channel's sine at 100 mV peak read 65 64 65 62 in its four frames, and the model 66 67 66 64.

The model's converter deck held the ramp in reset for 4.7 us and fitted the single ramp that
followed. A ramp after a long reset lacks the VREF kick that every later frame gets. At each reset
RAMP, still at the ramp's end, is shorted to VREF, and the charge on RAMP's gate loads lifts VREF,
which then relaxes through its divider during the next ramp and steepens it (the back-end bench
note). The dummy doubles that charge, so the model's fitted ramp came out 0.7 % slow on the wide
range and 1.8 % slow on the narrow one, with a larger curvature, against the channel's frames.

The converter deck now runs one full frame (released at clock edge 14, reset at edge 142) ahead of
the measured release at edge 150, in the same 8.8 us transient. With the block runs of that deck
(`signoff sim` of model_blocks at tt on commit 01b7bff) and the transistor runs of the failed
model run, the model reads 65 65 65 63 against 65 64 65 62, and both the channel's and the pair's
comparisons come within one code at every level.
