# twisq datasheet

twisq is a mean-square signal-strength detector for the baseband of a narrowband SKY130 receiver. It
takes a differential baseband signal and gives the AGC loop a 7-bit code proportional to the
signal's mean square, on a wide range (100 mV peak differential) or a narrow range (50 mV peak, four
times the conversion gain). The signal drives both inputs of a four-quadrant multiplier built on the
flipped voltage follower, so the multiplier squares it. A two-section RC low-pass near 190 kHz
averages the square, and a single-slope converter at 32 MHz turns the average into a code once every
4.25 us. The ramp current follows a square-law replica held at the overdrive VOV and a
switched-capacitor reference, so the code depends on ratios of like resistors and capacitors and not
on mobility. The analog blocks are transistor-level SPICE, the squarer core is drawn, and the
conversion control is SystemVerilog taken through the OpenROAD flow on sky130_fd_sc_hd.

The block diagram is in the README, section "Block diagram", and the README's "How it works" gives
the circuit in more depth.

## Pins

The pins are those of the `twisq_channel` subcircuit, in its order.

| pin | direction | function |
|---|---|---|
| VDDA | supply | analog supply |
| VDDD | supply | logic supply (conversion control and interface cells) |
| VSS | supply | ground of both |
| INP, INN | in | differential input, DC-coupled, with its common mode at VCMX |
| VOV | in | overdrive reference for the squarer's x devices, 0.2 V. It sinks the replica current (about 10 uA), so it needs a low-impedance source |
| VCMX | out | common mode that the source must take for INP and INN. It is a gate-level node, so it must be buffered |
| CLK | in | 32 MHz conversion clock. The ramp's switched-capacitor reference runs from it too |
| RST_N | in | active-low reset, asserted asynchronously and released through a two-stage synchroniser |
| RANGE | in | 0 selects the wide range, 1 the narrow range. It is sampled at the start of each frame |
| CODE0 to CODE6 | out | output code, CODE0 the least significant bit |
| VALID | out | one-clock pulse after each new code |
| CODE_RANGE | out | the range on which the present code was taken |

CODE, VALID and CODE_RANGE come from registers on CLK, on the VDDD supply.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| CLK frequency | | 32 | | MHz |
| VOV | | 0.2 | | V |
| source impedance, differential (500 Ohm a leg) | | | 1 | kOhm |
| input, wide range | | | 100 | mV peak differential |
| input, narrow range | | | 50 | mV peak differential |
| input common mode | | VCMX | | |

The figures below are taken at three corners of process, supply and temperature:

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

In the verification benches the source is 500 Ohm a leg, and its common mode is a unity copy of
VCMX. Each block's shortest bench was also run outside CI at the crossings of these ranges (ss and
ff with either supply end and either temperature end, and the resistors and capacitors at the other
extreme), and the crossings report (doc/crossings.md) keeps what they printed.

## Operation

The start-up rows below are measured 20 us after supply ramps of 1 us and 100 us, so we allow 20 us
after the supplies are up before the codes are used. CLK must run whenever the block is in use,
because the ramp reference holds its loop only with the clock switching. With the clock stopped, the
ramp current falls to about a fifth of its running value. Codes from frames that end within 6 us of
the first clock edge should be discarded, because the ramp reference settles in that time (the
`ramp_ref_settling` row).

Holding RST_N low stops the converter, holds the ramp in reset and clears CODE, VALID and
CODE_RANGE. The first frame starts two clocks after RST_N rises, and it always runs on the wide
range. From then on the converter runs in frames of 136 clocks (4.25 us at 32 MHz), each with 8
clocks of ramp reset and 128 ramp clocks. Counting the clocks of a frame from 0:

| clocks | event |
|---|---|
| rising edge that starts clock 0 | RANGE is sampled for this frame |
| 0 to 7 | ramp held in reset |
| 8 to 135 | ramp runs, and the comparator's trip is counted |
| rising edge that starts clock 2 of the next frame | CODE and CODE_RANGE take this frame's result |
| clock 3 of the next frame | VALID is high |

Either edge of VALID reads a settled code, and CODE and CODE_RANGE hold until the next result. A
trip in ramp clock k (frame clock 8 + k) gives code k. A frame in which the comparator never trips
reads 127, so an overload is clamped at full scale. A comparator that is already high on the last
reset clock gives code 0. The synchroniser's latency is taken off the count, so no trip is lost near
the end of the ramp. RANGE must come from a register on CLK and may take up to a third of the clock
period (10.4 ns) to arrive. CODE_RANGE tells the AGC loop which range a code belongs to, so a range
change never has to be timed against VALID.

The code is proportional to the mean square of the differential input. On the wide range a 100 mV DC
input reads full scale, and a 1 MHz sine of 100 mV peak reads about half of it (the
`dc_full_scale` and `channel_code` rows). The narrow range has four times the conversion gain, so a
50 mV peak sine reads about as a 100 mV peak sine does on the wide range. The converter is scaled so
that 100 mV DC reads at least 120 at every corner (the `dc_full_scale` row), so at the typical
corner DC levels a little under 100 mV already clamp at 127.

The filter leaves a ripple at twice the input frequency, and each frame samples it at a different
phase, so successive codes of a steady tone spread. At 1 MHz the spread is widest at ff_hot, where
the filter's corner is highest, and lower frequencies spread more. A 1 MHz sine also reads below the
DC level of the same mean square, by more than the 3 % that the `mean_square_match` row allows (see
"Limits not met"). We have not measured how fast the code follows a step in input power. The
filter's two sections put it near one frame, so the first code after a step can lie between the two
levels.

## Figures

Each row of the table is a row of the sign-off, from the specification or our own. The min and max
columns span the corners that the row ran at, and typ is its value at tt (the worst of several where
a bench prints more than one, as for the several loops of a block). A mismatch row of 30 samples
gives its mean - 3 sigma and mean + 3 sigma as min and max, with the mean as typ, or, where every
sample is judged, its least and greatest sample. A row run at one corner alone, such as the
bandwidth at ss_cold, gives that corner's value as min and max. Offsets are before any trim. Stretch
rows gate nothing, and the comparator noise is an estimate from .noise, since ngspice has no
periodic noise analysis.

The source column says what the bench simulated. "extracted core" means that the bench holds the
drawn squarer core, which is simulated as its extracted netlist, with the other blocks on their
schematics (junction areas and estimated wire loads). "schematic" means a bench without the core.
"model" is the Python model, "RTL" the conversion control's testbench in Icarus, and "OpenROAD" the
control's routed layout, timed at the kit's slow and fast libraries with a 5 % derate.

<!-- figures: generated by doc/datasheet_table.py, do not edit -->
Figures from the clean-clone CI run of commit b150257, channel configuration (`signoff/twisq.toml`).

| row | quantity | corners | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|---|
| `square_law_error` | Square-law error from the best-fit parabola, DC sweep of the wide range, of FS | tt, ss_cold, ff_hot | 0.659 | 0.802 | 1.20 | % | ≤ 3 | extracted core | clean-clone CI run of commit b150257 |
| `output_offset` | Output offset at zero input, of FS, before trim | tt, mean and ±3σ of 30 samples | -2.86 | 0.00411 | 2.86 | % | -3 to 3 | extracted core | clean-clone CI run of commit b150257 |
| `bandwidth` | -3 dB bandwidth from one input, the other at 50 mV DC | ss_cold | 21.2 |  | 21.2 | MHz | ≥ 5 | extracted core | clean-clone CI run of commit b150257 |
| `fvf_phase_margin` | FVF loop phase margin, worst loop over the input range | tt, ss_cold, ff_hot | 57.7 | 61.1 | 62.7 | deg | ≥ 50 | extracted core | clean-clone CI run of commit b150257 |
| `channel_code_typical` | Code for a 1 MHz sine of 100 mV peak, wide range (typical row) | tt | 63 | 63 | 63 |  | 40 to 90 | extracted core | clean-clone CI run of commit b150257 |
| `channel_code` | Code for a 1 MHz sine of 100 mV peak, wide range | tt, ss_cold, ff_hot | 56 | 63 | 63 |  | 40 to 90 | extracted core | clean-clone CI run of commit b150257 |
| `range_ratio` | Narrow-to-wide conversion-gain ratio | tt, ss_cold, ff_hot | 4.01 | 4.02 | 4.02 |  | 3.84 to 4.16 | schematic | clean-clone CI run of commit b150257 |
| `analog_power` | Analog power while converting, VDDA | tt | 0.683 | 0.683 | 0.683 | mW | ≤ 0.8 | extracted core | clean-clone CI run of commit b150257 |
| `bias_startup` | Reference current 20 us after a supply ramp | tt, ss_cold, ff_hot | 6.60 | 9.79 | 14.3 | uA | ≥ 2 | extracted core | clean-clone CI run of commit b150257 |
| `replica_startup` | Overdrive replica current 20 us after a supply ramp | tt, ss_cold, ff_hot | 8.72 | 10.8 | 13.1 | uA | ≥ 0.2 | extracted core | clean-clone CI run of commit b150257 |
| `model_agreement` | Model against transistors, largest code difference at three levels | tt |  | not run |  |  | ≤ 2 | model | clean-clone CI run of commit b150257 |
| `logic_bench` | Conversion control, failed testbench checks | tt | 0 | 0 | 0 |  | ≤ 0 | RTL | clean-clone CI run of commit b150257 |
| `logic_reset` | Conversion control, outputs unknown after reset | tt | 0 | 0 | 0 |  | ≤ 0 | RTL | clean-clone CI run of commit b150257 |
| `flow_route` | Conversion control layout, routing violations | tt |  | not run |  |  | ≤ 0 | OpenROAD | clean-clone CI run of commit b150257 |
| `flow_setup_slow` | Conversion control setup slack, slow library, 5 % derate | tt |  | not run |  | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit b150257 |
| `flow_hold_slow` | Conversion control hold slack, slow library, 5 % derate | tt |  | not run |  | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit b150257 |
| `flow_setup_fast` | Conversion control setup slack, fast library, 5 % derate | tt |  | not run |  | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit b150257 |
| `flow_hold_fast` | Conversion control hold slack, fast library, 5 % derate | tt |  | not run |  | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit b150257 |
| `feedthrough` | Feedthrough with one input at full scale, of FS | tt, ss_cold, ff_hot | 1.19 | 1.53 | 3.42 | % | ≤ 1 (stretch) | extracted core | clean-clone CI run of commit b150257 |
| `comparator_noise` | Comparator input noise, rms (estimate from .noise) | tt, ss_cold, ff_hot | 142 | 152 | 176 | uV | ≤ 300 (stretch) | schematic | clean-clone CI run of commit b150257 |
| `comparator_delay_shift` | Comparator delay change between two levels of a range | tt, ss_cold, ff_hot | 2.55 | 3.80 | 5.59 | ns | ≤ 10.4 | schematic | clean-clone CI run of commit b150257 |
| `comparator_offset` | Comparator trip error at 30 mV, before trim | tt, mean and ±3σ of 30 samples | -1.16 | -0.123 | 0.912 | mV | -2 to 2 | schematic | clean-clone CI run of commit b150257 |
| `x_bias_error` | VCMX against the squarer's input unit | tt, ss_cold, ff_hot | 0.298 | 1.18 | 2.05 | mV | -3 to 3 | schematic | clean-clone CI run of commit b150257 |
| `ramp_ref_settling` | Ramp reference settling to 2 %, from the first clock edge | tt, ss_cold, ff_hot | 2.25 | 3.50 | 5.25 | us | ≤ 5.5 | schematic | clean-clone CI run of commit b150257 |
| `ramp_ratio_mismatch` | Ramp current ratio, wide over narrow | tt, mean and ±3σ of 30 samples | 3.89 | 4.00 | 4.11 |  | 3.84 to 4.16 | schematic | clean-clone CI run of commit b150257 |
| `vc_loop_phase_margin` | VC driver loop phase margin | tt, ss_cold, ff_hot | 54.3 | 59.1 | 101 | deg | ≥ 45 | extracted core | clean-clone CI run of commit b150257 |
| `replica_loop_gain` | Overdrive replica loop, peak loop gain | tt, ss_cold, ff_hot | 0.463 | 0.481 | 0.481 |  | ≤ 0.6 | extracted core | clean-clone CI run of commit b150257 |
| `shift_dm_phase_margin` | Level shifter differential loop phase margin | tt, ss_cold, ff_hot | 75.5 | 81.4 | 86.1 | deg | ≥ 45 | extracted core | clean-clone CI run of commit b150257 |
| `shift_cm_phase_margin` | Level shifter common-mode loop phase margin | tt, ss_cold, ff_hot | 81.5 | 83.0 | 83.7 | deg | ≥ 45 | extracted core | clean-clone CI run of commit b150257 |
| `y_flatness` | y gain flatness, 100 Hz to 1 MHz | tt, ss_cold, ff_hot | 0.189 | 0.189 | 0.748 | % | ≤ 1.5 | extracted core | clean-clone CI run of commit b150257 |
| `shift_startup` | Level shifter common mode against VCMY after a supply ramp | tt, ss_cold, ff_hot | -1.03 | -0.161 | -0.161 | mV | -5 to 5 | extracted core | clean-clone CI run of commit b150257 |
| `channel_code_mismatch` | Code for a 1 MHz sine of 100 mV peak, worst frame | tt, mean and ±3σ of 30 samples | 53.5 | 63.9 | 74.3 |  | 40 to 90 | extracted core | clean-clone CI run of commit b150257 |
| `idle_code_mismatch` | Code with no input, worst frame | tt, each of 30 samples | 0 |  | 4 |  | ≤ 6 | extracted core | clean-clone CI run of commit b150257 |
| `dc_full_scale` | Code for 100 mV differential DC, wide range | tt, ss_cold, ff_hot | 127 | 127 | 127 |  | ≥ 120 | extracted core | clean-clone CI run of commit b150257 |
| `mean_square_match` | 70.7 mV DC against a 1 MHz sine of the same mean square, of the DC code | tt, ss_cold, ff_hot | 5.80 | 8.22 | 8.22 | % | ≤ 3 | extracted core | clean-clone CI run of commit b150257 |
| `comparator_cm_headroom` | Comparator pair A tail margin under a 50 kHz full-scale tone | tt, ss_cold, ff_hot | 176 | 228 | 281 | mV | ≥ 100 | extracted core | clean-clone CI run of commit b150257 |

The drawn core alone, in its own configuration (`signoff/twisq_squarer.toml`), from the same run.

| row | quantity | corners | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|---|
| `square_law_error` | Square-law error from the best-fit parabola, DC sweep of the wide range, of FS | tt, ss_cold, ff_hot | 0.659 | 0.802 | 1.20 | % | ≤ 3 | extracted core | clean-clone CI run of commit b150257 |
| `bandwidth` | -3 dB bandwidth from one input, the other at 50 mV DC | ss_cold | 21.2 |  | 21.2 | MHz | ≥ 5 | extracted core | clean-clone CI run of commit b150257 |
| `fvf_phase_margin` | FVF loop phase margin, worst loop over the input range | tt, ss_cold, ff_hot | 57.7 | 61.1 | 62.7 | deg | ≥ 50 | extracted core | clean-clone CI run of commit b150257 |
| `feedthrough` | Feedthrough with one input at full scale, of FS | tt, ss_cold, ff_hot | 1.19 | 1.53 | 3.42 | % | ≤ 1 (stretch) | extracted core | clean-clone CI run of commit b150257 |

The model records (doc/records) have not been run, so no figure here comes from them.
<!-- end of figures -->

## Planted faults

Each fault is a patch whose first lines say that it is a deliberate test bug. Every full sign-off
run applies it to a copy of the project, and the run fails unless the row or check named below then
fails.

| patch | slip it stands for | must fail |
|---|---|---|
| `tests/faults/ctrl_latency.patch` | The ramp clock is counted from the frame position instead of the synchronised sample position, so the synchroniser's latency is not taken off the code | `logic_bench` |
| `tests/faults/vc_sink_fixed.patch` | The VC sink takes its gate from the reference line NBN instead of the local loop node VCD, so it sinks a fixed current and VC rises with the squarer's common-mode current | `square_law_error` |
| `tests/faults/quad_gate_swap.patch` | One unit of the M1 quad in the upper row takes its gate from the M2 bus (XD1, behind the x-path resistor) instead of XP, a swapped quad connection in the layout | LVS of the drawn core, after `make layout` |

The first two are planted in the channel's configuration and the third in the drawn core's. The
circuit fault that must move a figure of the model is not written yet, because the model is not
built.

## Curves

![Squarer DC transfer and residual from the best-fit parabola at three corners](plots/sqlaw_transfer.png)

The squarer's DC transfer and its residual from the best-fit parabola at tt, ss_cold and ff_hot,
drawn by `doc/plots/sqlaw_transfer.py` from the sqlaw runs of the clean-clone CI run of commit
46c6c81, on the extracted core.

![The drawn squarer core](plots/twisq_squarer_layout.png)

The drawn squarer core, drawn by `doc/plots/twisq_squarer_layout.py` from the layout that
`make layout` built at commit 970f894. The layout script has changed since (the unit rows were
placed through one procedure, and the FVF compensation zero resistor was lengthened in commit
c19f772), and the picture has not been redrawn.

The code against input level (`doc/plots/code_vs_level.py`, from `doc/records/level.csv`) and the
code against input frequency (`doc/plots/code_vs_frequency.py`, from `doc/records/frequency.csv`)
come from the model records. Those records have not been run, so neither plot is drawn yet. Each
plot prints the run of its records in its title.

## Limits not met

Two rows of the pending list are unmet. The specification's `model_agreement` row has no figure,
because the Python model is not built yet, and the pending list also holds the model itself and its
planted fault. Our own `mean_square_match` row compares 70.7 mV DC with the 1 MHz sine of 100 mV
peak, which has the same mean square, and asks that their codes agree within 3 %. After three
recorded attempts its best figure is 8.2 % at tt (5.8 % at ss_cold and 8.0 % at ff_hot), in the
clean-clone CI run of commit 46c6c81. Most of the loss is the FVF loops' response at 1 MHz, and
loops twice as fast held only 30 degrees of phase margin (the mean-square match note). The
feedthrough row is a stretch row and gates nothing, and it is over its 1 % in the figures table.
