# Ramp units: mirror ratio set by width

The first unit bias was one pfet_01v8 of W = 20 um copying I_rep into units of W = 2 um at the
same L = 20 um. ramp_op at tt read a narrow current of 113 nA where I_rep/10 = 73 nA was meant,
because the kit's narrow-width bins give the 2 um device a different threshold. The diode is now
ten instances of the unit device in parallel, and the same run reads 72.7 nA. Every unit and every
diode finger is one instance of one size, so the wide-to-narrow ratio depends only on matching.
