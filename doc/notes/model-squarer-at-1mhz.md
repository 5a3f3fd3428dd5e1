# Model: the squarer's product at 1 MHz

The model's first cut took the front end at 1 MHz from small-signal runs. Two AC runs of the
channel's front end, at +50 mV and -50 mV DC on the input, gave the mean of the x and y responses
(half their difference) and the linear part (half their sum). With the product's response read at
the squarer output, the model at tt read 59, 33 and 15 for the 1 MHz sine of 100, 75 and 50 mV
peak, against 63, 36 and 17 on the transistors, a code error of 7.

Half of that was the output nodes. The AC runs read the product where R_L meets the filter's first
section, whose impedance falls by 10 % at 1 MHz, while the sine's mean square sits at DC. Dividing
that impedance out (a current probe into OUTP and OUTN) and splitting the x and y responses (a run
that drives the squarer's gates straight) left a product gain of 1.02 at 1 MHz, so the model then
read 73 against 63. A transient of the same front end with the sine of 100 mV peak gave a mean
output of 36.9 mV against 40.9 mV for 70.7 mV DC, a gain of 0.90. The loss is a large-signal one.
At 100 mV the FVF cell whose y moves with its own x swings its shunt current by about 5 to 1, and
its loop slows at the low end, which a run biased at 50 mV does not see (the mean-square match
note has the split of that loss).

The model now takes the front end's output for a sine from short transients at the input frequency
(sim/model/tones.spice), at 25, 50, 75 and 100 mV peak: its mean and its tones at f and 2f, each
from five periods after 6 us. Between those levels it interpolates the mean over A^2 and the tones
over A and A^2, and below the lowest tone frequency the parabola stands. With this the model reads
63, 36 and 17 at tt, and its code error is 1 (signoff sim of the model bench at tt, extracted core
and the other blocks as schematics).
