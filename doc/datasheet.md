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
VCMX. Each block's shortest bench was also run outside CI at six crossings: ss at 1.62 V with
-20 C and with 85 C, ff at 1.62 V and 85 C and at 1.98 V and -20 C, all four with typical
resistors and capacitors, and ss with them low and ff with them high. The crossings report
(doc/crossings.md) keeps what they printed. The squarer core's own rows also run in CI at ff,
1.98 V, -20 C with the resistors and capacitors low, where the FVF loops are fastest.

## Operation

The codes are valid only once the y coupling has settled, which takes milliseconds (several time
constants of R_b, about 6 MOhm, with twisq_input's coupling capacitors C_c and C_x) after the
supplies and the input common mode come up. A start-up from zero reads code 0 meanwhile. With CLK running and the ramp reset cycling as the supplies come
up, the ramp current settles within 2 % in 9.7, 7.2 and 13.2 us after the end of a 1 us supply ramp
at tt, ss_cold and ff_hot, and by the end of a 100 us ramp (the `ramp_startup_settling` row,
clean-clone CI run of 8c54073). The bias reference, the
overdrive replica and the level shifter are measured 20 us after the same ramps (the start-up rows
below). CLK must run whenever the block is in use, because the ramp reference holds its loop only
with the clock switching. With the clock stopped, the ramp current falls to about a fifth of its
running value. If CLK starts after the block has been powered with the clock stopped, the reference
settles within 5.5 us of the first clock edge (the `ramp_ref_settling` row), so codes from frames
that end within 6 us of that edge should be discarded. The next frame can still read one code low
at ff_hot, because its ramp starts before the reference has settled (70.7 mV DC reads 74 in the
frame that ends 8.7 us after the first clock edge and 75 after it, channel_ms on commit 68b4371).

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

## I/Q pair

twisq_iq is a matched pair of channels, I and Q, for an AGC loop behind a zero-IF receiver, where
the power of the envelope is CODE_I + CODE_Q. Each channel has its own input coupling, level
shifter, squarer, filter and comparator, the channel's own blocks, and the two share one ramp, one
bias and one conversion control, so both codes are taken from the same ramp in the same frame. The
block diagram is in the README, section "The I/Q pair".

| pin | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | as the channel |
| INP_I, INN_I | in | I's differential input, DC-coupled, with its common mode at VCMX |
| INP_Q, INN_Q | in | Q's differential input, likewise |
| VOV, VCMX, CLK, RST_N, RANGE | | as the channel, one of each for both channels |
| CODE_I0 to CODE_I6, CODE_Q0 to CODE_Q6 | out | both codes, bit 0 the least significant |
| VALID, CODE_RANGE | out | one of each, for both codes |

The pair runs the channel's frames, and both codes change together, one clock before the one VALID
pulse. Overload (127) and idle (0) are decided for each code alone, so I can read 127 in a frame
where Q reads 40. The operating conditions and the start-up are the channel's. The
channel carries a dummy of the comparator's ramp input pair, so both tops load the ramp alike and
the pair's ramp matches the channel's within 0.003 % (the `pair_ramp_match` rows, clean-clone CI
run of bdd794e). A code of the pair therefore means what the same code of a channel means.

With quadrature inputs, as from a zero-IF mixer, the ripple of the two filters at twice the input
frequency is in antiphase and cancels in the sum. The 1 MHz residual of each squarer's x path does
not, so the sum still moves from frame to frame, by 4 codes at tt and 21 at ff_hot, where
the residual is largest (the `iq_*` rows of the same CI run, and the curve below).

The two channels are the same netlist, so with no mismatch their codes differ only by crosstalk
through the shared ramp. When one comparator trips, its later stages swing rail to rail. With Q
near mid-scale on the narrow range and I stepped to four levels around it, Q's decision moves by
0.23 ns at most (`pair_crosstalk`, same run), against 31.25 ns a code. Under mismatch each channel has its
own offsets. With the same 70.7 mV DC on both inputs, I - Q over 30 mismatch
seeds at tt spans -10 to +7 codes (mean -0.9, sigma 5.0, in the 26 seeds whose two frames read
alike; `make iq-records`, iq_match on commit 01f1c24). That is about twice what the blocks' own
30-seed spreads predicted, and its cause is not yet known. An AGC loop that compares I with Q must
allow for it.

![Both codes of the pair and their sum over the frames under quadrature](plots/iq_quadrature.png)

Both codes and their sum in each frame of the quadrature bench at tt, ss_cold and ff_hot, drawn by
`doc/plots/iq_quadrature.py` from the iq_quad runs of the clean-clone CI run of bdd794e.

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
Figures from the clean-clone CI run of commit bdd794e, channel configuration (`signoff/twisq.toml`).

| row | quantity | corners | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|---|
| `square_law_error` | Square-law error from the best-fit parabola, DC sweep of the wide range, of FS | tt, ss_cold, ff_hot | 0.659 | 0.802 | 1.20 | % | ≤ 3 | extracted core | clean-clone CI run of commit bdd794e |
| `output_offset` | Output offset at zero input, of FS, before trim | tt, mean and ±3σ of 30 samples | -3.09 | -0.0623 | 2.96 | % | -3 to 3 | extracted core | clean-clone CI run of commit bdd794e |
| `bandwidth` | -3 dB bandwidth from one input, the other at 50 mV DC | ss_cold | 11.8 |  | 11.8 | MHz | ≥ 5 | extracted core | clean-clone CI run of commit bdd794e |
| `fvf_phase_margin` | FVF loop phase margin, worst loop over the input range | tt, ss_cold, ff_hot | 60.3 | 64.6 | 69.8 | deg | ≥ 50 | extracted core | clean-clone CI run of commit bdd794e |
| `channel_code_typical` | Code for a 1 MHz sine of 100 mV peak, wide range (typical row) | tt | 61 | 61 | 61 |  | 40 to 90 | extracted core | clean-clone CI run of commit bdd794e |
| `channel_code` | Code for a 1 MHz sine of 100 mV peak, wide range | tt, ss_cold, ff_hot | 54 | 61 | 62 |  | 40 to 90 | extracted core | clean-clone CI run of commit bdd794e |
| `range_ratio` | Narrow-to-wide conversion-gain ratio | tt, ss_cold, ff_hot | 4.02 | 4.03 | 4.03 |  | 3.84 to 4.16 | schematic | clean-clone CI run of commit bdd794e |
| `analog_power` | Analog power while converting, VDDA | tt | 0.707 | 0.707 | 0.707 | mW | ≤ 0.8 | extracted core | clean-clone CI run of commit bdd794e |
| `bias_startup` | Beta-multiplier branch current (XMN2) 20 us after a supply ramp | tt, ss_cold, ff_hot | 7.35 | 10.3 | 14.7 | uA | ≥ 2 | extracted core | clean-clone CI run of commit bdd794e |
| `replica_startup` | Overdrive replica current 20 us after a supply ramp | tt, ss_cold, ff_hot | 8.72 | 10.8 | 13.1 | uA | ≥ 0.2 | extracted core | clean-clone CI run of commit bdd794e |
| `model_agreement` | Model against transistors, largest code difference at three levels | tt | 2 | 2 | 2 |  | ≤ 2 | model | clean-clone CI run of commit bdd794e |
| `logic_bench` | Conversion control, failed testbench checks | tt | 0 | 0 | 0 |  | ≤ 0 | RTL | clean-clone CI run of commit bdd794e |
| `logic_reset` | Conversion control, outputs unknown after reset | tt | 0 | 0 | 0 |  | ≤ 0 | RTL | clean-clone CI run of commit bdd794e |
| `flow_route` | Conversion control layout, routing violations | tt | 0 | 0 | 0 |  | ≤ 0 | OpenROAD | clean-clone CI run of commit bdd794e |
| `flow_setup_slow` | Conversion control setup slack, slow library, 5 % derate | tt | 1.28 | 1.28 | 1.28 | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit bdd794e |
| `flow_hold_slow` | Conversion control hold slack, slow library, 5 % derate | tt | 0.212 | 0.212 | 0.212 | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit bdd794e |
| `flow_setup_fast` | Conversion control setup slack, fast library, 5 % derate | tt | 1.81 | 1.81 | 1.81 | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit bdd794e |
| `flow_hold_fast` | Conversion control hold slack, fast library, 5 % derate | tt | 0.105 | 0.105 | 0.105 | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit bdd794e |
| `feedthrough` | Feedthrough with one input at full scale, of FS | tt, ss_cold, ff_hot | 1.19 | 1.53 | 3.42 | % | ≤ 1 (stretch) | extracted core | clean-clone CI run of commit bdd794e |
| `comparator_noise` | Comparator input noise, rms (estimate from .noise) | tt, ss_cold, ff_hot | 142 | 152 | 176 | uV | ≤ 300 (stretch) | schematic | clean-clone CI run of commit bdd794e |
| `comparator_delay_shift` | Comparator delay change between two levels of a range | tt, ss_cold, ff_hot | 2.59 | 4.35 | 5.58 | ns | ≤ 10.4 | schematic | clean-clone CI run of commit bdd794e |
| `pair_crosstalk` | I/Q pair, movement of Q's comparator edge with I's level, narrow range | tt, ss_cold, ff_hot | 0.0100 | 0.0100 | 0.230 | ns | ≤ 15.6 | schematic | clean-clone CI run of commit bdd794e |
| `pair_ramp_match_wide` | I/Q pair's ramp slope against the channel's, wide range | tt, ss_cold, ff_hot | -0.00242 | -0.000216 | 0.000259 | % | -1 to 1 | schematic | clean-clone CI run of commit bdd794e |
| `pair_ramp_match_narrow` | I/Q pair's ramp slope against the channel's, narrow range | tt, ss_cold, ff_hot | 0.00128 | 0.00221 | 0.00221 | % | -1 to 1 | schematic | clean-clone CI run of commit bdd794e |
| `pair_range_ratio` | I/Q pair's narrow-to-wide ratio, from its ramp slopes | tt, ss_cold, ff_hot | 4.02 | 4.02 | 4.02 |  | 3.84 to 4.16 | schematic | clean-clone CI run of commit bdd794e |
| `comparator_offset` | Comparator trip error at 30 mV, before trim | tt, mean and ±3σ of 30 samples | -1.16 | -0.123 | 0.912 | mV | -2 to 2 | schematic | clean-clone CI run of commit bdd794e |
| `x_bias_error` | VCMX against the squarer's input unit | tt, ss_cold, ff_hot | 0.298 | 1.18 | 2.05 | mV | -3 to 3 | schematic | clean-clone CI run of commit bdd794e |
| `ramp_ref_settling` | Ramp reference settling to 2 %, from the first clock edge | tt, ss_cold, ff_hot | 2.25 | 3.50 | 5.25 | us | ≤ 5.5 | schematic | clean-clone CI run of commit bdd794e |
| `ramp_startup_settling` | Ramp reference settling to 2 %, from the end of a supply ramp, clock running | tt, ss_cold, ff_hot | 7.23 | 9.73 | 13.2 | us | ≤ 20 | schematic | clean-clone CI run of commit bdd794e |
| `ramp_ratio_mismatch` | Ramp current ratio, wide over narrow | tt, mean and ±3σ of 30 samples | 3.89 | 4.00 | 4.11 |  | 3.84 to 4.16 | schematic | clean-clone CI run of commit bdd794e |
| `vc_loop_phase_margin` | VC driver loop phase margin | tt, ss_cold, ff_hot | 54.3 | 58.9 | 101 | deg | ≥ 45 | extracted core | clean-clone CI run of commit bdd794e |
| `replica_loop_gain` | Overdrive replica loop, peak loop gain | tt, ss_cold, ff_hot | 0.463 | 0.481 | 0.481 |  | ≤ 0.6 | extracted core | clean-clone CI run of commit bdd794e |
| `shift_dm_phase_margin` | Level shifter differential loop phase margin | tt, ss_cold, ff_hot | 75.5 | 81.4 | 86.1 | deg | ≥ 45 | extracted core | clean-clone CI run of commit bdd794e |
| `shift_cm_phase_margin` | Level shifter common-mode loop phase margin | tt, ss_cold, ff_hot | 81.5 | 83.0 | 83.7 | deg | ≥ 45 | extracted core | clean-clone CI run of commit bdd794e |
| `vc_loop_pair_phase_margin` | VC driver loop phase margin, both squarers of the I/Q pair as load | tt, ss_cold, ff_hot | 46.8 | 52.2 | 147 | deg | ≥ 45 | extracted core | clean-clone CI run of commit bdd794e |
| `y_flatness` | y gain flatness, 100 Hz to 1 MHz | tt, ss_cold, ff_hot | 0.224 | 0.224 | 0.809 | % | ≤ 1.5 | extracted core | clean-clone CI run of commit bdd794e |
| `shift_startup` | Level shifter common mode against VCMY after a supply ramp | tt, ss_cold, ff_hot | -1.03 | -0.161 | -0.161 | mV | -5 to 5 | extracted core | clean-clone CI run of commit bdd794e |
| `channel_code_mismatch` | Code for a 1 MHz sine of 100 mV peak, worst frame | tt, mean and ±3σ of 30 samples | 50.5 | 63.9 | 77.4 |  | 40 to 90 | extracted core | clean-clone CI run of commit bdd794e |
| `idle_code_mismatch` | Code with no input, worst frame | tt |  | not run |  |  | ≤ 6 | extracted core | clean-clone CI run of commit bdd794e |
| `dc_full_scale` | Code for 100 mV differential DC, wide range | tt, ss_cold, ff_hot | 127 | 127 | 127 |  | ≥ 120 | extracted core | clean-clone CI run of commit bdd794e |
| `mean_square_match` | 70.7 mV DC against a 1 MHz sine of the same mean square, of the DC code | tt, ss_cold, ff_hot | 7.25 | 9.59 | 9.59 | % | ≤ 3 | extracted core | clean-clone CI run of commit bdd794e |
| `comparator_cm_headroom` | Comparator pair A tail margin under a 50 kHz full-scale tone | tt, ss_cold, ff_hot | 176 | 228 | 281 | mV | ≥ 100 | extracted core | clean-clone CI run of commit bdd794e |
| `iq_code_i` | I/Q pair, I's code for quadrature 1 MHz sines of 100 mV peak, worst frame | tt, ss_cold, ff_hot | 54 | 61 | 62 |  | 40 to 90 | extracted core | clean-clone CI run of commit bdd794e |
| `iq_code_q` | I/Q pair, Q's code for quadrature 1 MHz sines of 100 mV peak, worst frame | tt, ss_cold, ff_hot | 55 | 61 | 62 |  | 40 to 90 | extracted core | clean-clone CI run of commit bdd794e |
| `iq_sum_spread` | I/Q pair, spread of CODE_I + CODE_Q over four frames | tt | 4 | 4 | 4 |  | ≤ 4 | extracted core | clean-clone CI run of commit bdd794e |
| `iq_analog_power` | I/Q pair, analog power while converting, VDDA | tt | 1.08 | 1.08 | 1.08 | mW | ≤ 1.2 | extracted core | clean-clone CI run of commit bdd794e |
| `model_channel_code` | Model: code for a 1 MHz sine of 100 mV peak, wide range | tt, ss_cold, ff_hot | 55 | 62 | 63 |  | 40 to 90 | model | clean-clone CI run of commit bdd794e |
| `model_range_ratio` | Model: narrow-to-wide conversion-gain ratio | tt, ss_cold, ff_hot | 3.95 | 4.06 | 4.12 |  | 3.84 to 4.16 | model | clean-clone CI run of commit bdd794e |
| `model_square_law` | Model: front end's square-law error, of FS | tt, ss_cold, ff_hot | 0.660 | 0.802 | 1.20 | % | ≤ 3 | model | clean-clone CI run of commit bdd794e |
| `model_pair_agreement` | Model against the transistor I/Q pair, largest code difference, both codes in quadrature | tt | 2 | 2 | 2 |  | ≤ 2 | model | clean-clone CI run of commit bdd794e |
| `flow_iq_route_violations` | I/Q pair's conversion control layout, routing violations | tt | 0 | 0 | 0 |  | ≤ 0 | OpenROAD | clean-clone CI run of commit bdd794e |
| `flow_iq_setup_slack_slow` | I/Q pair's conversion control setup slack, slow library, 5 % derate | tt | 1.28 | 1.28 | 1.28 | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit bdd794e |
| `flow_iq_hold_slack_slow` | I/Q pair's conversion control hold slack, slow library, 5 % derate | tt | 0.352 | 0.352 | 0.352 | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit bdd794e |
| `flow_iq_setup_slack_fast` | I/Q pair's conversion control setup slack, fast library, 5 % derate | tt | 1.81 | 1.81 | 1.81 | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit bdd794e |
| `flow_iq_hold_slack_fast` | I/Q pair's conversion control hold slack, fast library, 5 % derate | tt | 0.112 | 0.112 | 0.112 | ns | ≥ 0 | OpenROAD | clean-clone CI run of commit bdd794e |

The drawn core alone, in its own configuration (`signoff/twisq_squarer.toml`), from the same run.

| row | quantity | corners | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|---|
| `square_law_error` | Square-law error from the best-fit parabola, DC sweep of the wide range, of FS | tt, ss_cold, ff_hot, ff_cold_rc_low | 0.659 | 0.802 | 1.20 | % | ≤ 3 | extracted core | clean-clone CI run of commit bdd794e |
| `bandwidth` | -3 dB bandwidth from one input, the other at 50 mV DC | ss_cold | 11.8 |  | 11.8 | MHz | ≥ 5 | extracted core | clean-clone CI run of commit bdd794e |
| `fvf_phase_margin` | FVF loop phase margin, worst loop over the input range | tt, ss_cold, ff_hot, ff_cold_rc_low | 52.1 | 64.6 | 69.8 | deg | ≥ 50 | extracted core | clean-clone CI run of commit bdd794e |
| `feedthrough` | Feedthrough with one input at full scale, of FS | tt, ss_cold, ff_hot, ff_cold_rc_low | 1.19 | 1.53 | 3.42 | % | ≤ 1 (stretch) | extracted core | clean-clone CI run of commit bdd794e |

Model records (doc/records), run outside CI.

| row | quantity | corners | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|---|
| `fs_mv` | fs_mv | tt, ss_cold, ff_hot | 62.9 | 81.1 | 101 | mV |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `square_law_error_pct` | Model: front end's square-law error, of FS | tt, ss_cold, ff_hot | 0.660 | 0.802 | 1.20 | % | ≤ 3 | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `y_gain_dc` | y_gain_dc | tt, ss_cold, ff_hot | 0.777 | 0.777 | 0.777 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `y_gain_1mhz` | y_gain_1mhz | tt, ss_cold, ff_hot | 0.770 | 0.778 | 0.784 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `y_crossover_hz` | y_crossover_hz | tt, ss_cold, ff_hot | 79.5 | 79.5 | 178 | Hz |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mean_square_gain_1mhz` | mean_square_gain_1mhz | tt, ss_cold, ff_hot | 0.852 | 0.906 | 0.955 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `x_residual_1mhz_pct` | x_residual_1mhz_pct | tt, ss_cold, ff_hot | 7.67 | 7.67 | 35.0 | % |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `filter_pole1_khz` | filter_pole1_khz | tt, ss_cold, ff_hot | 137 | 163 | 195 | kHz |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `filter_pole2_khz` | filter_pole2_khz | tt, ss_cold, ff_hot | 502 | 606 | 751 | kHz |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `gain_wide_code_per_mv` | gain_wide_code_per_mv | tt, ss_cold, ff_hot | 1.32 | 1.73 | 2.26 | codes/mV |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `gain_narrow_code_per_mv` | gain_narrow_code_per_mv | tt, ss_cold, ff_hot | 5.43 | 7.03 | 8.91 | codes/mV |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `range_ratio` | Model: narrow-to-wide conversion-gain ratio | tt, ss_cold, ff_hot | 3.95 | 4.06 | 4.12 |  | 3.84 to 4.16 | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `ramp_wide_v_per_us` | ramp_wide_v_per_us | tt, ss_cold, ff_hot | 0.0142 | 0.0185 | 0.0242 | V/us |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `ramp_narrow_v_per_us` | ramp_narrow_v_per_us | tt, ss_cold, ff_hot | 0.00359 | 0.00455 | 0.00589 | V/us |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pedestal_wide_mv` | pedestal_wide_mv | tt, ss_cold, ff_hot | 0.343 | 0.343 | 0.978 | mV |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `ramp_nonlinearity_wide_pct` | ramp_nonlinearity_wide_pct | tt, ss_cold, ff_hot | 0.0457 | 0.0457 | 0.625 | % |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `ramp_nonlinearity_narrow_pct` | ramp_nonlinearity_narrow_pct | tt, ss_cold, ff_hot | 0.00872 | 0.00872 | 0.922 | % |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `comparator_offset_mv` | comparator_offset_mv | tt, ss_cold, ff_hot | -0.334 | -0.262 | -0.193 | mV |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `comparator_delay_wide_ns` | comparator_delay_wide_ns | tt, ss_cold, ff_hot | 78.4 | 80.9 | 93.8 | ns |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `comparator_delay_narrow_ns` | comparator_delay_narrow_ns | tt, ss_cold, ff_hot | 95.9 | 102 | 117 | ns |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `offset_code` | offset_code | tt, ss_cold, ff_hot | -0.0265 | 0.663 | 0.663 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `full_scale_code` | full_scale_code | tt, ss_cold, ff_hot | 134 | 141 | 146 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `code_dc` | code_dc | tt, ss_cold, ff_hot | 127 | 127 | 127 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `code_sine` | Model: code for a 1 MHz sine of 100 mV peak, wide range | tt, ss_cold, ff_hot | 56 | 63 | 63 |  | 40 to 90 | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `code_sine_narrow` | code_sine_narrow | tt, ss_cold, ff_hot | 49 | 69 | 71 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `noise_code_rms` | noise_code_rms | tt, ss_cold, ff_hot | 0.232 | 0.263 | 0.320 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_code_i` | pair_code_i | tt, ss_cold, ff_hot | 56 | 63 | 63 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_code_q` | pair_code_q | tt, ss_cold, ff_hot | 56 | 63 | 63 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_sum_min` | pair_sum_min | tt, ss_cold, ff_hot | 116 | 128 | 128 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_sum_max` | pair_sum_max | tt, ss_cold, ff_hot | 128 | 130 | 135 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_sum_spread` | pair_sum_spread | tt, ss_cold, ff_hot | 1 | 2 | 19 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `transistor_code_100mv` | transistor_code_100mv | tt | 62 | 62 | 62 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `model_code_100mv` | model_code_100mv | tt | 63 | 63 | 63 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `code_error_100mv` | code_error_100mv | tt | 1 | 1 | 1 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `transistor_code_75mv` | transistor_code_75mv | tt | 36 | 36 | 36 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `model_code_75mv` | model_code_75mv | tt | 36 | 36 | 36 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `code_error_75mv` | code_error_75mv | tt | 1 | 1 | 1 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `transistor_code_50mv` | transistor_code_50mv | tt | 16 | 16 | 16 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `model_code_50mv` | model_code_50mv | tt | 16 | 16 | 16 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `code_error_50mv` | code_error_50mv | tt | 0 | 0 | 0 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `code_error` | Model against transistors, largest code difference at three levels | tt | 1 | 1 | 1 |  | ≤ 2 | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_transistor_code_i` | pair_transistor_code_i | tt | 62 | 62 | 62 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_model_code_i` | pair_model_code_i | tt | 63 | 63 | 63 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_code_error_i` | pair_code_error_i | tt | 1 | 1 | 1 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_transistor_code_q` | pair_transistor_code_q | tt | 62 | 62 | 62 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_model_code_q` | pair_model_code_q | tt | 63 | 63 | 63 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_code_error_q` | pair_code_error_q | tt | 1 | 1 | 1 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_code_error` | Model against the transistor I/Q pair, largest code difference, both codes in quadrature | tt | 1 | 1 | 1 |  | ≤ 2 | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_sigma_squarer_offset_v` | mismatch_sigma_squarer_offset_v | tt | 0.000773 | 0.000773 | 0.000773 | V |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_sigma_comparator_offset_v` | mismatch_sigma_comparator_offset_v | tt | 0.000345 | 0.000345 | 0.000345 | V |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_sigma_ramp_ratio` | mismatch_sigma_ramp_ratio | tt | 0.0372 | 0.0372 | 0.0372 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_idle_mean` | mismatch_code_idle_mean | tt | 1.04 | 1.04 | 1.04 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_idle_sigma` | mismatch_code_idle_sigma | tt | 1.37 | 1.37 | 1.37 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_idle_min` | mismatch_code_idle_min | tt | 0 | 0 | 0 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_idle_max` | mismatch_code_idle_max | tt | 6 | 6 | 6 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_sine_mean` | mismatch_code_sine_mean | tt | 64.1 | 64.1 | 64.1 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_sine_sigma` | mismatch_code_sine_sigma | tt | 3.17 | 3.17 | 3.17 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_sine_min` | mismatch_code_sine_min | tt | 59 | 59 | 59 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_sine_max` | mismatch_code_sine_max | tt | 71 | 71 | 71 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_sine_narrow_mean` | mismatch_code_sine_narrow_mean | tt | 65.8 | 65.8 | 65.8 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_sine_narrow_sigma` | mismatch_code_sine_narrow_sigma | tt | 8.10 | 8.10 | 8.10 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_sine_narrow_min` | mismatch_code_sine_narrow_min | tt | 43 | 43 | 43 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `mismatch_code_sine_narrow_max` | mismatch_code_sine_narrow_max | tt | 86 | 86 | 86 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_mismatch_difference_mean` | pair_mismatch_difference_mean | tt | -0.0110 | -0.0110 | -0.0110 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_mismatch_difference_sigma` | pair_mismatch_difference_sigma | tt | 3.79 | 3.79 | 3.79 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_mismatch_difference_min` | pair_mismatch_difference_min | tt | -10 | -10 | -10 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_mismatch_difference_max` | pair_mismatch_difference_max | tt | 11 | 11 | 11 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_mismatch_sum_spread_mean` | pair_mismatch_sum_spread_mean | tt | 3.86 | 3.86 | 3.86 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_mismatch_sum_spread_sigma` | pair_mismatch_sum_spread_sigma | tt | 1.28 | 1.28 | 1.28 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_mismatch_sum_spread_min` | pair_mismatch_sum_spread_min | tt | 1 | 1 | 1 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `pair_mismatch_sum_spread_max` | pair_mismatch_sum_spread_max | tt | 7 | 7 | 7 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `noise_code_sigma_wide_0mv` | noise_code_sigma_wide_0mv | tt, ss_cold, ff_hot | 0.387 | 0.597 | 1.46 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `noise_code_sigma_wide_50mv` | noise_code_sigma_wide_50mv | tt, ss_cold, ff_hot | 0.493 | 0.500 | 0.500 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `noise_code_sigma_wide_70.7mv` | noise_code_sigma_wide_70.7mv | tt, ss_cold, ff_hot | 0.216 | 0.466 | 0.492 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
| `noise_code_sigma_narrow_35.4mv` | noise_code_sigma_narrow_35.4mv | tt, ss_cold, ff_hot | 0.987 | 1.09 | 1.33 |  |  | model | twisq.records on the block runs of the clean-clone CI run of 01b7bff, 2026-12-26 |
<!-- end of figures -->

The `bandwidth` row is the squarer's small-signal response from its y input. The detector's
response to the mean square of a sine falls well before that, because the product of a large
signal is lost in the FVF loops at a few MHz. The table gives the model's code for a sine of 100 mV
peak on the wide range, as the mean over 16 input phases and four frames each, against the code of
70.7 mV DC (the same mean square), which is interpolated in the square of the level between the
records' 70 and 75 mV DC codes. Both come from the model records (`make model-records` on commit
9852a74).

| input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 70.7 mV DC, code | 72.4 | 67.4 | 73.4 |
| 100 kHz sine, mean code (ratio to DC) | 67.2 (0.93) | 69.6 (1.03) | 62.2 (0.85) |
| 500 kHz | 69.9 (0.97) | 69.4 (1.03) | 66.1 (0.90) |
| 1 MHz | 65.4 (0.90) | 64.6 (0.96) | 62.3 (0.85) |
| 2 MHz | 51.6 (0.71) | 52.2 (0.77) | 45.3 (0.62) |
| 5 MHz | 21.3 (0.30) | 29.3 (0.44) | 4.6 (0.06) |

The mean-square response is down to half (3 dB of power) between 2 and 5 MHz at every corner, near
3 MHz at tt. At 100 kHz the filter passes part of the 200 kHz ripple, so the frames spread widely
and their mean moves by a few codes from corner to corner.

## Model

A Python model (`twisq/model.py`) follows the channel block by block, with every parameter taken
from a block simulation at the same corner: the squarer's DC parabola and, for a sine, the mean and
the tones at f and 2f of its output from short transients at four amplitudes, the filter's two
poles, the ramp's pedestal, slope and curvature on each range, the comparator's static offset,
decision delay and .noise estimate, and the frame of the conversion control. The README's "Model"
section has the table of its parts. At tt the model bench also runs the transistor channel with the
1 MHz sine at 100, 75 and 50 mV peak, and the model reads 62, 36 and 16 in the worst frames where
the transistors read 61, 36 and 16, with no frame more than two codes apart (the `model_agreement`
row, clean-clone CI run of bdd794e). The same bench runs the transistor pair with quadrature sines,
and the model of the pair, two channels on one ramp, reads both codes within two codes of it in
every frame (`model_pair_agreement`). The model's own figures at each corner are in the figures
table, the records' part of it coming from `make model-records`.

The records carry what CI cannot run. Every figure in them is the model's. They were written from
the block runs of the clean-clone CI run of 01b7bff, before the Miller capacitors of commit 2429dc6
slowed the FVF loops' fast end, and have not been made again since.

- Code against level (first curve below). At 1 MHz the sine reads a little under half the DC
  code of the same peak, because the front end keeps 0.85 (ff_hot) to 0.95 (ss_cold) of the
  sine's mean square. DC reaches the clamp at 127 at 95 mV on the wide range at tt and ff_hot and
  at 100 mV at ss_cold (47.5 and 50 mV on the narrow range), on steps of 5 and 2.5 mV.
- Code against frequency, 100 mV peak on the wide range, over 16 input phases and four frames
  each (second curve). Below about 50 kHz the filter passes the square's ripple, and the code
  follows the instantaneous power, from near 0 to 127. From 500 kHz to 1 MHz the frames stay within
  62 to 75 at tt (54 to 79 at ff_hot). Above 1 MHz the FVF loops lose the product: at 2 MHz the
  code falls to about 51 at tt and 45 at ff_hot, and at 5 MHz to 21 (tt), 29 (ss_cold) and 4
  (ff_hot).
- Mismatch, 1000 draws at tt of the squarer's output offset (0.77 mV sigma), the comparator's
  offset (0.34 mV sigma) and the ramp ratio (0.037 sigma), each sigma from 30 mismatch samples of
  its block bench. The idle code reaches 6 in the worst draw (mean 1.0), the 100 mV sine on the
  wide range reads 59 to 71 (sigma 3.2), and the 50 mV sine on the narrow range 43 to 86 (sigma
  8.1), since the narrow range has four times the gain for the same offsets.
- The pair, 1000 draws at tt of each channel's squarer and comparator offsets on one ramp
  (`pair_mismatch.csv`): with the same 100 mV sine on both inputs, I - Q in the frame furthest
  from zero spans -10 to +11 codes (sigma 3.8), and under quadrature the sum spreads 1 to 7 codes
  over four frames (mean 3.9). The squarers' gain mismatch is not drawn.
- Comparator noise, drawn at every decision from the .noise estimate: the code's sigma is 0.47 to
  0.60 on the wide range at tt and 1.1 on the narrow range at 35.4 mV DC. These figures inherit
  the estimate's limits, since ngspice has no periodic noise analysis.

## Planted faults

Each fault is a patch whose first lines say that it is a deliberate test bug. Every full sign-off
run applies it to a copy of the project, and the run fails unless the row or check named below then
fails.

| patch | slip it stands for | must fail |
|---|---|---|
| `tests/faults/ctrl_latency.patch` | The ramp clock is counted from the frame position instead of the synchronised sample position, so the synchroniser's latency is not taken off the code | `logic_bench` |
| `tests/faults/vc_sink_fixed.patch` | The VC sink takes its gate from the reference line NBN instead of the local loop node VCD, so it sinks a fixed current and VC rises with the squarer's common-mode current | `square_law_error` |
| `tests/faults/ramp_unit_width.patch` | The first ramp unit, which feeds RAMP on both ranges, is drawn at W = 1.5 instead of 2, so the narrow range loses about a sixth of its current | `model_range_ratio`, the model's narrow-to-wide ratio from its block runs |
| `tests/faults/ctrl_pair_sync.patch` | In the pair's control every trip capture reads the first comparator's synchroniser, so CODE_Q repeats CODE_I | `logic_bench` |
| `tests/faults/quad_gate_swap.patch` | One unit of the M1 quad in the upper row takes its gate from the M2 bus (XD1, behind the x-path resistor) instead of XP, a swapped quad connection in the layout | LVS of the drawn core, after `make layout` |

The first four are planted in the channel's configuration and the last in the drawn core's. The
ramp unit's slip is the circuit fault that moves a figure of the model. Each fault's row runs at
every corner of that row, and the sign-off fails unless the row fails.

## Curves

![Squarer DC transfer and residual from the best-fit parabola at three corners](plots/sqlaw_transfer.png)

The squarer's DC transfer and its residual from the best-fit parabola at tt, ss_cold and ff_hot,
drawn by `doc/plots/sqlaw_transfer.py` from the sqlaw runs of the clean-clone CI run of commit
46c6c81, on the extracted core.

![The drawn squarer core](plots/twisq_squarer_layout.png)

The drawn squarer core, drawn by `doc/plots/twisq_squarer_layout.py` from the layout that
`make layout` builds from `layout/twisq_squarer.tcl` as of commit c19f772, unchanged since.

![Code against input level, both ranges, three corners (model)](plots/code_vs_level.png)

The code against input level, DC and the 1 MHz sine, on both ranges at the three corners, with the
band between the least and the greatest of four frames. It comes from the model
(`doc/records/level.csv`, written by `twisq.records` from the block runs of the clean-clone CI run
of 01b7bff), drawn by
`doc/plots/code_vs_level.py`.

![Code against input frequency, 100 mV peak, wide range, three corners (model)](plots/code_vs_frequency.png)

The code against input frequency for a sine of 100 mV peak on the wide range, least, mean and
greatest over 16 input phases of four frames each. It comes from the model
(`doc/records/frequency.csv` of the same records), drawn by `doc/plots/code_vs_frequency.py`.

## Limits not met

Three rows of the pending list are unmet, and two of its items are work not finished. Our own
`mean_square_match` row compares 70.7 mV DC with
the 1 MHz sine of 100 mV peak, which has the same mean square, and asks that the DC code lie within
3 % of the span of the sine's codes over four frames. After three recorded attempts its best figure
is 8.2 % at tt (5.8 % at ss_cold and 8.0 % at ff_hot), in the clean-clone CI runs of commits 46c6c81
and ba52233. At tt that is the distance from the DC code (73) to the sine's highest frame (67). The
sine's mean code over the four frames, 65.25, is about 10 % below the DC code (channel_ms, `signoff
sim` on commit 68b4371, extracted core). The figures table reads 9.6 % at tt, because the channel
decks' new time steps move one of the sine's frames from 67 to 66 (the CI time note). Most of the
loss is the FVF loops' response at 1 MHz, and loops twice as fast held only 30 degrees of phase
margin (the mean-square match note). The model carries the same loss as its mean-square gain at 1
MHz (0.91 at tt). CI took 55 minutes and 406 CPU-minutes on 8 cores in the clean-clone run of
commit bdd794e, against the specification's aim of 30 minutes (the CI time note). The feedthrough
row is a stretch row and gates nothing, and it is over its 1 % in the figures table.

The `output_offset` row reads -3.09 to +2.96 % of FS at 3 sigma of 30 mismatch samples at tt, against
±3 % (clean-clone CI run of bdd794e). The Miller capacitors of commit 2429dc6 carry no DC, but they
take mismatch draws, so every later device drew new numbers: sigma reads 1.01 % of FS against 0.95 %
in the runs before. With either set of draws, 3 sigma sits at the limit. In the same run one of the
30 samples of the idle bench (no input) read frames 0, 3 and 0. The bench asks one code of every
frame of a DC input, so that sample gave no value and `idle_code_mismatch` is open. Its highest
frame, 3, is within the row's 6, and the other samples read 0 to 5.

The pair's record over 30 mismatch seeds (`make iq-records`) has run its first half only (section
I/Q pair).
