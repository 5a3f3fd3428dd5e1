# New mismatch samples after the Miller capacitors

The first clean-clone CI run after the FVF loops' Miller capacitors (61c2ce9) failed two mismatch
rows that had passed before. The run of bdd794e read the same values.

- output_offset: -3.09 to +2.96 % of FS at 3 sigma of 30 samples, against +-3 %. The runs before
  read -2.86 to +2.86 %, so sigma went from 0.95 % to 1.01 % of FS.
- idle_code_mismatch: sample 16 read frames 0, 3 and 0 with no input. The channel_zero bench asks
  one code of every frame of a DC input, so that sample gave no value. The other samples read 0
  to 5, against at most 6.

## Cause

The offset bench is an operating point, and the two MIMs carry no DC, so the circuit at DC is the
same. But the kit's MIM model draws its own mismatch numbers, and each added instance moves every
later device in the netlist to new draws. The 30 samples at the same seeds are therefore new
samples, not the old ones with a capacitor added. With sigma near 1 % of FS, 3 sigma sits at the
3 % limit with either set, so the row's margin was never more than the luck of the draws.

## State

Both rows stand in signoff/pending with these figures. No attempt to lower the squarer's offset
has been made yet; the FVF pair already holds 2170 um2 a device, and more area slows node X. The
idle bench's rule that a DC input reads one code was kept, so the dithering sample is listed as a
miss and not read as its highest frame.
