# Planted fault for the model: which ramp unit

The model's planted fault is a ramp unit drawn at the wrong width, caught by model_range_ratio
(3.84 to 4.16). Its first cut drew the third unit, one of the three that feed RAMP on the wide range
only, at W = 1.5 instead of 2. On a scratch copy at ss_cold the model's ratio then read 3.871, inside
the limits, so the fault was not caught. The wide ramp fell to 0.961 of its nominal slope, where
3.75 units of 4 would give 0.9375. A unit at W = 1.5 carries about 0.84 of a full unit's current,
not 0.75, so the ratio fell from 4.028 by only 3.9 %, just inside the row's window.

The fault now draws the first unit, which feeds RAMP on both ranges, at W = 1.5. The narrow range
then loses about a sixth of its current and the wide range about 4 %, and the model's ratio read
4.587 at ss_cold on a scratch copy, well outside the limits. The sign-off's faults group catches it
at every corner. It reruns model_blocks, the model bench without the channel transients, which read
the same 4.587 at ss_cold on a patched copy of e4fc8ec.
