# twisq

twisq is a mean-square signal-strength detector for the baseband of a narrowband SKY130 receiver.
It takes a differential baseband signal and gives the AGC loop a 7-bit power code, over a wide range
(100 mV peak differential) and a narrow range (50 mV peak). The signal drives both inputs of a
four-quadrant multiplier built on the flipped voltage follower (FVF), so the multiplier squares it.
A passive two-section RC low-pass averages the square, and a single-slope converter turns the average
into a code. The ramp current comes from a square-law replica held at a set overdrive and is scaled
by a switched-capacitor reference, so the conversion gain tracks the squarer's transconductance and
the code depends on ratios of like resistors and capacitors.

The datasheet for designers who use the block is [doc/datasheet.md](doc/datasheet.md).

A 100 mV differential DC input reads full scale (127, clamped from about 142 at tt by the model),
and a 100 mV peak sine at 1 MHz reads 61 to 65 on the wide range at the typical corner (channel
bench, clean-clone CI run of bdd794e, extracted core). The narrow range has four times the
conversion gain.

## Block diagram

```
 INP ──┬──────────────────── XP ┐                                       CODE[6:0], VALID, CODE_RANGE
 INN ──┼─┬────────────────── XN ┤                                              ▲
       │ │                      │ twisq_squarer ─OUTP/N─ twisq_filter ─┐  ┌──────┴──────┐
       ├─┼─ twisq_input ─ YP/YN ┘ (FVF multiplier,   (2 RC sections)   └─►│ twisq_      │ CMP  ┌───────────┐
       │ │  (C_c in band,           R_L to VC)                            │ comparator  ├─inv─►│ twisq_ctrl│◄─ CLK, RST_N, RANGE
       │ │   R_b to YDCP/N) ◄── twisq_yshift (k_DC = 7/9, CM at VCMY)     │ (native DDA)│      │ (RTL)     │
       └─┴──────────────────────────┘                          RAMP, VREF └─────────────┘      └─┬───────┬─┘
 VOV, CLK ─► twisq_ramp: overdrive replica → VCMX; switched-C reference → ramp units 4/1 ──────────┘       │
          ▲ RAMP_RST, RANGE_SEL, CLK (kit buffers) ◄──────────────────────────────────────────────────────┘
 twisq_bias: beta multiplier with start-up → VBP, VBN, VCMY, VC
```

## How it works

The squarer is the four-quadrant FVF multiplier with both inputs on the signal. Four nfet_01v8
input devices (M1 to M4, L = 12 um, four units each) take the x input, which is DC-coupled and
biased at VCMX. Two differential FVF cells in pfet_01v8 (M5/M6 and M8/M9, four units of
48/11.3 um each, with the shunt devices M7 and M10) take the y input. One R_L from each output to
the shared node VC gives

    OUTP - OUTN = 2 R_L sqrt(Kn Kp) x y

Both FVF cells take YP on M5 and YN on M6. The cell whose y moves with its own x then swings its
node X by about 0.24 V and its shunt current by about 5 to 1 over the range, so M7 and M10 are wide.
Each FVF loop is compensated at its node Y by C_Y (29 pF) in series with R_Z (about 1 kOhm), and by
a 1 pF Miller capacitor from Y to X across its shunt device. The shunt device's gm follows its
current, so the loop is fastest at the high-current end of the range, and the Miller capacitor,
whose weight is the shunt stage's gain, slows that end most.

The y input reaches the squarer two ways. In band, a capacitive divider in twisq_input (C_c into
the y gate, C_x to VSS) gives y = 7/9 of the input. The two legs are sized apart, because the FVF
loop bootstraps the YP gates (about 0.45 pF) while YN sees about 46 pF. At DC and low frequencies,
twisq_yshift, a fully differential amplifier with a gain of 7/9 from equal resistor units and its
output common mode held at VCMY, drives the y gates through R_b of about 6 MOhm. The crossover sits
near 200 Hz, far below the shifter's bandwidth, so y is flat within 0.2 % at tt from 100 Hz to
1 MHz (yflat). With y = 7/9 x, a 100 mV differential DC input gives a full-scale output FS of
80.5 mV at tt (sqlaw).

VCMX comes from the overdrive replica in twisq_ramp. A diode M_b of four times the width of M_a,
with its source at the bench-set level VOV and its body on its source, forces M_a to twice the
overdrive, so the replica carries I_rep = 4 K_a VOV^2 and the x devices run at the overdrive VOV at
every corner. A quarter of I_rep across R_REF gives the reference VH. A capacitor C_S, switched at
the conversion clock, draws C_S f VH from a node that 32 unit pfets feed, and an error amplifier
sets those units so that they supply it. Each ramp unit is one more such pfet, so the ramp current
goes as K VOV^2 R_REF C_S f and the code as (R_L / R_REF)(C_r / C_S), with the mobility cancelled.
A resistor R_N beside C_S carries about 20 % of that current and holds the loop near its level
while the clock stands still, so the reference settles within 2 % in 2.25 to 5.25 us from the first
clock edge (ramp_ref). The block needs CLK: without it the ramp current is about a fifth of its
running value.

The filter has two RC sections a leg (about 190 kHz overall with R_L). The comparator is a
differential-difference stage of two native nfet_05v0_nvt pairs (1200 um2 a device, for offset):
pair A on the filtered outputs and pair B on RAMP against VREF, which is also the level the ramp
resets to. Each pair has its own tail and cascodes and resistor loads, and three resistor-loaded
gain stages and a mirror stage follow. Beside the comparator, RAMP and VREF carry a dummy of its
pair B with its own tail (twisq_rampload), so that the channel loads its ramp as the I/Q pair's
two comparators load theirs, and C_r (16.3 pF) is sized for those two loads. The conversion control holds
the ramp in reset for 8 clocks, lets it run for 128 and latches the first ramp clock at which the
synchronised comparator output is high, with the synchroniser latency taken off.

| quantity | value (tt) | source |
|---|---|---|
| VOV (bench-set x overdrive) | 0.2 V | design choice, see below |
| squarer full scale FS, through the y path | 80.5 mV | sqlaw |
| y gain, DC / 1 MHz | 0.777 / 0.778 | yflat |
| I_rep, ramp unit current | 10.46 uA / 82 nA | ramp_op |
| wide / narrow ramp | 18.5 / 4.6 mV/us | range |
| conversion gain, wide / narrow | 1.72 / 6.93 codes/mV | range |
| 70.7 mV DC (the sine's mean square) | code 73 | channel_ms |

The table's figures are those of the clean-clone CI runs of b150257 and c687610, which read the
same, on the extracted core where the bench holds it.

## Departures from the plan

| item | plan | here | reason |
|---|---|---|---|
| x overdrive VOV | 0.15 V | 0.2 V | At 0.15 V the y gate would have to sit near -0.1 V at ss_cold and +100 mV, below VSS |
| FVF y sense | each cell in opposite phase to its x | both cells YP on M5, YN on M6 | The product is a square only when both cells see the same y difference |
| replica diode | M_a | M_b | With M_a as the diode the replica loop has a gain of 2 and runs to the rail |
| lvt devices | comparator pairs only | also in the comparator load, the ramp mirror cascodes, and the VC and VCMY references of twisq_bias | Headroom at 1.62 V and ss_cold (cascodes that share the mirror gate, a VC level that holds over corners) |
| VREF | near VC | resistor divider in twisq_ramp, 0.50 V at tt | |
| C_r | to VSS | between RAMP and VREF | The reset then shorts its charge locally |
| ramp current | a copy of I_rep | I_rep scaled by a switched-capacitor loop at CLK (C_S, R_N) | A copy of I_rep left the code going as R_L C_r, 1.6 to 1 over the corners |
| y coupling | AC, R_b to VCMY | C_c in band, R_b to a DC level shifter (twisq_yshift) | 100 mV DC must read full scale |

The ports are those of the plan. twisq_ramp keeps its VBP port unconnected inside, because the
replica sets every current of the block, and takes the conversion clock (CLK) for its reference.

## Channel ports

| port | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, both at 1.62 to 1.98 V |
| INP, INN | in | differential baseband input, DC common mode from VCMX, through 500 Ohm a leg or less |
| VCMX | out | x common mode for the source (a gate-level output, drive it through a buffer) |
| VOV | in | bench-set overdrive, 0.2 V |
| CLK, RST_N | in | 32 MHz conversion clock (also the ramp reference's, so it must run), active-low reset |
| RANGE | in | 0 wide (100 mV peak), 1 narrow (50 mV peak), sampled at frame start |
| CODE[6:0], VALID, CODE_RANGE | out | code, one-clock valid pulse, range of the code |

## The I/Q pair

twisq_iq (`spice/twisq_iq.spice`) is a matched pair of channels, I and Q, on one ramp. Each channel
has its own twisq_input, twisq_yshift, twisq_squarer, twisq_filter and twisq_comparator, and one
twisq_bias, one twisq_ramp and one conversion control (twisq_logic_iq) serve both. The top
instantiates the channel's blocks and interface cells and copies none of them, so the single
channel stays the product it is. Both codes come from the same ramp in the same frame, under one
VALID.

```
 INP_I, INN_I ─► twisq_input, twisq_yshift ─► twisq_squarer ─► twisq_filter ─► twisq_comparator ─inv─ CMP_I ─┐
                                                                                  ▲ RAMP, VREF                │
 VOV, CLK ─────► twisq_ramp (one, C_r for two pair-B loads) ──────────────────────┤                ┌──────────┴─────────┐
                 ▲ RAMP_RST, RANGE_SEL (kit buffers)                              ▼ RAMP, VREF     │ twisq_ctrl         │─► CODE_I[6:0], CODE_Q[6:0]
 INP_Q, INN_Q ─► twisq_input, twisq_yshift ─► twisq_squarer ─► twisq_filter ─► twisq_comparator ─inv─ CMP_Q ─►│ (COMPARATORS = 2) │─► VALID, CODE_RANGE
                                                                                                   └────────▲───────────┘
 twisq_bias (one): VBP, VBN, VCMY and VC for both channels                             CLK, RST_N, RANGE ───┘
```

| port | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | as the channel |
| INP_I, INN_I, INP_Q, INN_Q | in | the two differential inputs, each at VCMX through 500 Ohm a leg or less |
| VOV, VCMX, CLK, RST_N, RANGE | | as the channel, one of each |
| CODE_I[6:0], CODE_Q[6:0] | out | both codes of the frame |
| VALID, CODE_RANGE | out | one of each, for both codes |

Both tops put two of the comparator's ramp pairs (pair B) on RAMP and VREF. In the pair they are
the two comparators', and the channel carries a dummy pair B beside its comparator (twisq_rampload,
four native units a side with its own 10 uA tail, about 23 uW), because a native gate's charge
follows its inversion level and a fixed capacitor would not track it over the corners. C_r is
sized once for the two loads (90.25 um a side, 16.3 pF in place of 17 pF), so one twisq_ramp cell
serves both tops and the pair's conversion gain is the channel's. The back-end bench (backend) runs
the pair's ramp with both comparators beside the channel's ramp with its dummy on one clock, each
comparator on its own filter driven through R_L from DC levels. It gives the ramp match, the pair's
range ratio and the crosstalk through the shared ramp. For the crosstalk, Q sits near mid-scale on
the narrow range while I steps, one frame each, to 2 to 5 clocks ahead of Q, to Q's level, to zero
and to full scale, and the figure is the spread of Q's comparator edge over those frames, held to
half a clock. A code is too coarse for it: on the narrow range half a code is about 70 uV at the
comparator. The channel's comparator repeats Q's level on its own ramp, so its spread reads the
drift that no crosstalk causes (the back-end bench note).

| figure (backend) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| spread of Q's edge with I's level, narrow range, ns | <= 15.6 | 0.01 | 0.23 | 0.08 |
| the same on the channel's ramp (drift), ns | | 0 | 0.17 | 0.03 |
| pair's ramp against the channel's, wide / narrow, % | +-1 | -0.0002 / 0.0022 | 0.0003 / 0.0020 | -0.0024 / 0.0013 |
| pair's range ratio, from its ramp slopes | 3.84 ... 4.16 | 4.019 | 4.022 | 4.019 |

On the wide range (`make backend-wide`, doc/records/backend-wide.md, commit 0c3a655) the spread
reads 0.08, under 0.01 and 0.06 ns.

The VC driver of twisq_bias takes both squarers' common-mode current. The loops_iq bench opens its
loop with both squarers and filters as load and the same input on both, so that their currents add,
and the driver keeps 52.2, 46.8 and 58.1 degrees at tt, ss_cold and ff_hot at the +100 mV end, the
worst (71 to 73 degrees at zero input). At -100 mV the sink turns off and the follower alone holds
VC, which leaves the squarer's M3 37 mV of saturation margin at ss_cold against 63 mV in the channel
(the VC driver note for the pair). The driver therefore stays shared, with 1.8 degrees to spare at
ss_cold on estimated wire loads.

With quadrature inputs (iq_quad: I a 1 MHz sine and Q the same sine 90 degrees ahead, 100 mV peak)
the 2f ripple of the two filters is in antiphase, so CODE_I + CODE_Q, the envelope's power, barely
moves from frame to frame at tt. The 1 MHz x-path residual of each channel does not cancel, and at
ss_cold and ff_hot, where R_X no longer matches the FVF path, it spreads the sum. The sum's spread
is therefore held at tt and printed at the other corners.

| figure (iq_quad, four frames after 6 us) | tt | ss_cold | ff_hot |
|---|---|---|---|
| CODE_I, least to greatest | 61 to 65 | 62 to 64 | 54 to 70 |
| CODE_Q, least to greatest | 61 to 65 | 62 to 64 | 55 to 69 |
| spread of CODE_I + CODE_Q | 4 | 2 (printed) | 21 (printed) |

![Both codes of the pair and their sum over the frames under quadrature](doc/plots/iq_quadrature.png)

The plot is drawn by `doc/plots/iq_quadrature.py` from the iq_quad runs of the same CI run.

The pair's analog power while converting the quadrature sines is 1.075 mW at tt (power_iq), against
0.707 mW for the channel with its dummy. The model holds the pair as two channels on one ramp
(`twisq.model.Pair`), and the model bench compares both codes of the transistor pair with it at tt,
frame by frame: both codes of the transistors read 61 in their worst frames and the model's 62, and
no frame is more than two codes apart for I or one code for Q. Figures in this section are from the
clean-clone CI run of bdd794e, except where a run is named.

Under mismatch each channel has its own offsets, and the two share only the ramp. `make iq-records`
runs iq_match (70.7 mV DC on both inputs, two frames) and iq_quad over 30 mismatch seeds at tt and
writes both codes, I - Q and the sum of each seed, failed seeds too, to
`doc/records/iq_mismatch.csv`. Its iq_match half ran on commit 01f1c24 (the pair's circuit is that of
the CI run above): 26 of the 30 seeds read the same code in both frames, and their I - Q spans -10
to +7 codes (mean -0.9, sigma 5.0). That is about twice the +-7 codes at 3 sigma that the plan
estimated from the blocks' own 30-seed spreads, and we have not yet found why. In the other 4 seeds
the two frames differ by one code, and the record keeps them as failed. The quadrature half was
stopped before its 30 seeds had run, so `doc/records/iq_mismatch.csv` is not committed yet, and
the item stays in the pending list. The
model draws both channels' offsets 1000 times in `make model-records` (`pair_mismatch.csv`): with the
same 100 mV sine on both inputs, I - Q spans -10 to +11 codes (sigma 3.8). The records in
`doc/records/` are written by `twisq.records` from the block runs of the clean-clone CI run of
01b7bff, the runs that `make model-records` makes itself. That run predates the Miller capacitors
of 2429dc6, and the records have not been made again since.

## Conversion control of the I/Q pair

The I/Q pair shares one ramp, and so one conversion control. twisq_ctrl takes the number of
comparators as a parameter (`COMPARATORS`, 1 for the channel and 2 for the pair; any other value
stops elaboration). Frame timing, RAMP_RST, RANGE_SEL and CODE_RANGE are the channel's. Each
comparator has its own two-stage synchroniser and its own trip capture, and both codes are latched
at the same frame end, one clock before the one VALID pulse. Overload (127) and idle (0) are decided
for each code alone, so I can read 127 in a frame where Q reads 40. The channel's build is the
same logic as before. For the pair, `rtl/twisq_ctrl_iq.sv` gives the ports their pair names and is
the top of the OpenROAD flow (`make flow-iq`, the flow_iq bench), and `spice/twisq_logic_iq.spice`
runs it in ngspice through d_cosim as `spice/twisq_logic.spice` does for the channel.

| port | direction | function |
|---|---|---|
| CLK, RST_N, RANGE | in | as the channel |
| CMP_I, CMP_Q | in | comparator outputs of I and Q (CMP[0] and CMP[1] of twisq_ctrl) |
| RAMP_RST, RANGE_SEL | out | the shared ramp's reset and range |
| CODE_I[6:0], CODE_Q[6:0] | out | both codes of the frame (CODE[6:0] and CODE[13:7] of twisq_ctrl) |
| VALID, CODE_RANGE | out | one of each, for both codes |

Example: if CMP_I rises in ramp clock 40 and CMP_Q in ramp clock 41 of the same frame, the pair
reads CODE_I = 40 and CODE_Q = 41 under one VALID, as `sim/logic_iq_smoke.spice` shows.

The ctrl_tb bench runs the channel's build and the pair's (through twisq_ctrl_iq) side by side on the
same clock, and its failures and unknown outputs count both builds. In the pair's frames Q trips on
I's clock, on the clock before or after it, in reset or never, one code overloads while the other
reads, and RANGE changes within frames. Both figures read 0 in `signoff sim` of ctrl_tb on 6e90e65,
and the planted fault that feeds Q's trip capture from I's synchroniser fails 9854 checks there. In
`signoff sim` of flow_iq on 6e90e65, the pair's control (182 cells, 2377 um2 after synthesis, against
134 cells and 1572 um2 for the channel's) routes with no violations and keeps 1.283 / 0.352 ns of
setup / hold slack at the slow library and 1.813 / 0.112 ns at the fast one. That run took 2 min 20 s
with the flow on two cores, and the channel's flow bench took 1 min 54 s after it.

## Model

The Python model (`twisq/model.py`) follows the channel block by block, and every parameter comes
from a block simulation at the same corner.

| block | model | parameters from |
|---|---|---|
| input, y path and squarer | DC: out = c0 + c1 v + c2 v^2. For a sine: the mean and the tones at f and 2f of the squarer output, interpolated in amplitude | a DC sweep of the channel's front end, and transients of it at 25, 50, 75 and 100 mV peak at the input frequency |
| filter | two real poles | its AC response from the squarer output, driven by a current probe |
| ramp, per range | pedestal + slope t + curvature t^2 from its release | a transient of twisq_ramp and the comparator at a mid-scale level |
| comparator | static offset, decision delay at the ramp's slope, input noise | a DC sweep of a copy at the trip, the same transient, and comp_noise's .noise estimate |
| twisq_ctrl | release 12 clocks after RST_N, frames of 136 clocks, a trip in ramp clock k reads k, 127 with no trip, 0 with CMP high in reset | the RTL |

The front end's sine response is taken from transients because the product's loss at 1 MHz is a
large-signal one. A 100 mV peak sine reads 0.91 of the DC level of the same mean square at tt (0.95
at ss_cold, 0.85 at ff_hot), while small-signal runs at 50 mV DC put it above 1 (the model note).
The y path's gain k, its crossover, the x path's residual at 1 MHz and the filter's poles are
printed as figures too.

The model's bench script (`twisq/model_bench.py`) serves two benches. `model_blocks` runs these
block simulations at each corner through the sign-off tool and prints the model's figures
(conversion gain, code for 100 mV DC and for the sine, offset and noise in codes, range ratio).
`model` does the same block runs at tt, then runs the transistor channel at 100, 75 and 50 mV peak
and compares the codes frame by frame, with the same input phase and conversion timing. The model's
planted fault therefore reruns only the block runs. In the clean-clone CI run of bdd794e the
transistors read 61, 36 and 16 in their worst frames and the model 62, 36 and 16, and no frame
differs by more than two codes. With --channel the bench also runs the I/Q pair in quadrature and
compares both codes (section "The I/Q pair"). The converter's block run releases its measured ramp
after one full frame, because a ramp after a long reset runs up to 2 % slow (the model converter
note).

| model figure (CI run of ba52233) | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion gain, wide / narrow, codes per mV at the filter | 1.75 / 7.01 | 1.33 / 5.36 | 2.26 / 8.89 |
| range ratio | 4.013 | 4.028 | 3.928 |
| code for 100 mV DC (unclamped) | 127 (141.6) | 127 (134.6) | 127 (144.9) |
| code for the 1 MHz sine of 100 mV peak, wide / 50 mV peak, narrow | 63 / 68 | 63 / 70 | 56 / 49 |
| offset at zero input, codes (before any trim) | 0.81 | 0.86 | 0.07 |
| comparator noise, codes rms (from the .noise estimate) | 0.27 | 0.23 | 0.32 |
| ramp nonlinearity, wide / narrow, % of the span | 0.13 / 0.10 | 0.14 / 0.16 | 0.40 / 0.77 |
| comparator offset, mV, and delay, wide, ns | -0.27, 80 | -0.20, 94 | -0.34, 78 |

Records too long for CI are `make model-records`, which runs model_blocks at the three corners and
model at tt,
the offset, comparator_dc and ramp_ratio benches with 30 mismatch samples at tt, and writes
`doc/records/` (all figures there are the model's): the code against input level on both ranges,
the code against input frequency from 100 Hz to 5 MHz, 1000 draws of the offset terms, and the
spread that the comparator's noise gives. The datasheet summarises them.

## Results

The figures below come from the `signoff run` of the clean-clone CI run of commit bdd794e
(bandwidth at tt and ff_hot, which CI does not judge, from `signoff sim` runs on the netlists of
commit 2429dc6, the same core), at the corners of the locked limits: tt (1.8 V, 27 C), ss_cold
(1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). The squarer core is
drawn, and every bench that holds it simulates its extracted netlist, with the other blocks on their
schematics with junction areas and estimated wire loads (signoff prints "met on the schematic" for
such runs, because the other blocks are schematics). Rows marked open are in `signoff/pending`.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| square-law error, % FS | sqlaw | <= 3 | 0.80 | 1.20 | 0.66 | met, extracted core |
| output offset, mean +- 3 sigma of 30 seeds, % FS | offset | +-3 | -3.09 ... +2.96 | | | open, extracted core |
| bandwidth from y, MHz | bw | >= 5 at ss_cold | 8.7 | 11.8 | 6.2 | met, extracted core |
| FVF phase margin, worst of six, deg | fvf | >= 50 | 64.6 | 69.8 | 60.3 | met, extracted core |
| channel code, 1 MHz 100 mV peak, worst of 4 frames | channel | 40 ... 90 | 61 (61 ... 65) | 62 (62 ... 64) | 54 (54 ... 70) | met, extracted core |
| narrow-to-wide gain ratio | range | 3.84 ... 4.16 | 4.03 | 4.02 | 4.03 | met, schematic |
| analog power, mW | power | <= 0.8 at tt | 0.71 | | | met, extracted core |
| beta-multiplier branch current (XMN2) after start-up, uA | startup | >= 2 | 10.3 | 7.35 | 14.7 | met, extracted core |
| replica current after start-up, uA | startup | >= 0.2 | 10.8 | 13.1 | 8.7 | met, extracted core |
| logic bench failures / unknown outputs | ctrl_tb | 0 / 0 | 0 / 0 | | | met, RTL in Icarus |
| model against transistors, largest code difference, 1 MHz sine at 100, 75 and 50 mV peak | model | <= 2 | 2 | | | met, model against the channel with the extracted core |
| OpenROAD flow: routing violations | flow | 0 | 0 | | | met, OpenROAD |
| OpenROAD flow: setup / hold slack, slow and fast libraries, 5 % derate, ns | flow | >= 0 | slow 1.279 / 0.212, fast 1.813 / 0.105 | | | met, OpenROAD |
| feedthrough, % FS (stretch) | feedthrough | <= 1 | 1.53 | 1.19 | 3.42 | missed (stretch, gates nothing), extracted core |
| comparator noise, uV rms, estimate from .noise (stretch) | comp_noise | <= 300 | 152 | 176 | 142 | met, schematic |

![Squarer DC transfer and residual from the best-fit parabola at three corners](doc/plots/sqlaw_transfer.png)

The plot is drawn by `doc/plots/sqlaw_transfer.py` from the sqlaw runs of the clean-clone CI run
of commit 46c6c81 (extracted core, y through the level shifter). The squarer and its bench have not
changed since, and the sqlaw rows of the later CI runs read the same.

The conversion control goes through the stock OpenROAD flow on sky130_fd_sc_hd by one script,
`flow/run.sh` (the flow bench, or `make flow` by hand). Yosys reads the RTL through slang, and the
flow repairs the slow library (ss, -40 C, 1.60 V) and the fast one (ff, -40 C, 1.95 V) together,
after the clock tree against port budgets counted from the tree's mean arrival. The script then
extracts the routed layout with the kit's maximum RC rules for the slow library and its minimum
ones for the fast library, and times it in OpenSTA with a 5 % derate, early and late. The block is
227 cells on a 76 x 76 um die. In the CI run of 01b7bff the detailed router left no violation, and
the worst slacks were 1.279 ns setup and 0.212 ns hold at the slow library and 1.813 ns and 0.105
ns at the fast one (1.280 and 0.219, 1.813 and 0.107 before the control took its comparator count
as a parameter, with the same logic, whose trip registers the flow now places a little apart). The setup figure is the 2 ns bound that keeps CMP and RST_N close to their
synchronisers. Paths inside the clock domain keep more than 29 ns, and those through RANGE and the
outputs about 19 ns, after a third of the period given to the other side. Both worst hold paths are
the removal of the synchronised reset. These are the kit's libraries nearest to the supply and
temperature range. At 1.60 V the cold slow library is slower than the hot one, and the fast library
stops at 1.95 V, 30 mV short of the top of the range.

The ctrl_tb and flow figures are those of the same CI run. Besides its trip cases, the
testbench drives channel frames, in which a ramp follows the control's own RAMP_RST and RANGE_SEL,
the range is changed in the middle of frames, and an overload is held at 127 before the next frame
reads its true code.

The drawn core has a configuration of its own, `signoff/twisq_squarer.toml` (kind analog), which
checks DRC in the kit's KLayout deck and Magic's rules, LVS with netgen, and runs sqlaw, bw, fvf
and feedthrough on the extracted netlist. The core is 263 x 329 um (86,365 um2) with 5.8 pF of
extracted wiring capacitance. Its planted fault (one quad unit's gate on the wrong net) fails LVS.

![The drawn squarer core](doc/plots/twisq_squarer_layout.png)

The squarer's configuration also runs its rows at ff, 1.98 V, -20 C with the resistors and
capacitors low, where the FVF loops read 52.1 degrees, the y bandwidth 13.8 MHz and the square-law
error 0.77 % (`signoff sim` on the netlists of 2429dc6, the FVF note for that corner).

The output offset's sigma in that CI run is 1.01 % of FS (0.95 % in the runs before, with other
mismatch draws), so 3 sigma sits at the row's limit, and the row is open.

The project adds rows of its own, from the design reviews, with figures from the same CI run.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| code for 100 mV differential DC | channel_dc | >= 120 | 127 | 127 | 127 | met, extracted core |
| 70.7 mV DC against the 1 MHz sine of the same mean square, % | channel_ms | <= 3 | 9.6 | 7.2 | 8.0 | open, extracted core |
| y gain flatness, 100 Hz to 1 MHz, % | yflat | <= 1.5 | 0.22 | 0.42 | 0.81 | met, extracted core |
| VCMX against the squarer's input unit, mV | ramp_op | +-3 | 1.18 | 2.05 | 0.30 | met, schematic |
| ramp reference settling to 2 %, us | ramp_ref | <= 5.5 | 3.5 | 2.25 | 5.25 | met, schematic |
| ramp reference settling to 2 % after a 1 us or 100 us supply ramp, clock running, us | ramp_startup | <= 20 | 9.73 | 7.23 | 13.2 | met, schematic |
| ramp current ratio, wide over narrow, mean +- 3 sigma of 30 seeds | ramp_ratio | 3.84 ... 4.16 | 3.888 ... 4.111 | | | met, schematic |
| VC driver loop phase margin, worst, deg | loops | >= 45 | 58.9 | 54.3 | 63.9 | met, extracted core |
| overdrive replica peak loop gain | loops | <= 0.6 | 0.48 | 0.46 | 0.48 | met, extracted core |
| level shifter phase margin, differential / common mode, deg | loops | >= 45 | 81 / 83 | 86 / 84 | 75 / 82 | met, extracted core |
| level shifter common mode after start-up, mV from VCMY | startup | +-5 | -0.16 | -1.03 | -0.31 | met, extracted core |
| comparator tail margin with a 50 kHz full-scale tone, mV | channel_lf | >= 100 | 228 | 176 | 282 | met, extracted core |
| comparator trip offset, mean +- 3 sigma of 30 seeds, mV | comparator_dc | +-2 | -1.16 ... +0.91 | | | met, schematic |
| comparator decision delay shift between two levels of a range, ns | range | <= 10.4 | 4.3 | 5.6 | 2.6 | met, schematic |
| channel code under mismatch, worst frame, mean +- 3 sigma of 30 seeds | channel | 40 ... 90 | 50.5 ... 77.4 (seeds 58 to 71) | | | met, extracted core |
| idle code, worst of 30 seeds | channel_zero | <= 6 | 5 (seed 16 reads frames 0, 3, 0 and gives no value) | | | open, extracted core |
| model: code for the 1 MHz sine of 100 mV peak, worst of 4 frames | model_blocks | 40 ... 90 | 62 | 63 | 55 | met, model |
| model: narrow-to-wide gain ratio from the ramp slopes | model_blocks | 3.84 ... 4.16 | 4.060 | 4.117 | 3.948 | met, model |
| model: square-law error of the front end's DC transfer, % FS | model_blocks | <= 3 | 0.80 | 1.20 | 0.66 | met, model |
| I/Q pair: each code of quadrature 1 MHz sines of 100 mV peak, worst of 4 frames, I / Q | iq_quad | 40 ... 90 | 61 / 61 | 62 / 62 | 54 / 55 | met, extracted core |
| I/Q pair: spread of CODE_I + CODE_Q over 4 frames | iq_quad | <= 4 at tt | 4 | 2 (printed) | 21 (printed) | met, extracted core |
| I/Q pair: spread of Q's comparator edge with I's level, narrow range, ns | backend | <= 15.6 | 0.01 | 0.23 | 0.08 | met, schematic |
| I/Q pair: ramp slope against the channel's, wide / narrow, % | backend | +-1 | -0.0002 / 0.0022 | 0.0003 / 0.0020 | -0.0024 / 0.0013 | met, schematic |
| I/Q pair: narrow-to-wide ratio from the ramp slopes | backend | 3.84 ... 4.16 | 4.019 | 4.022 | 4.019 | met, schematic |
| I/Q pair: VC driver loop phase margin, both squarers as load, worst, deg | loops_iq | >= 45 | 52.2 | 46.8 | 58.1 | met, extracted core |
| I/Q pair: analog power, mW | power_iq | <= 1.2 at tt | 1.08 | | | met, extracted core |
| I/Q pair: model against the transistor pair, largest code difference, both codes | model | <= 2 | 2 | | | met, model against the pair with the extracted core |
| I/Q pair's control: routing violations; setup / hold slack, slow and fast libraries, ns | flow_iq | 0; >= 0 | 0; slow 1.283 / 0.352, fast 1.813 / 0.112 | | | met, OpenROAD |

Other figures: driven from the x input with y at 50 mV DC, the response rises by 3 dB at 2.7, 2.3
and 1.2 MHz and peaks 9.2, 13.5 and 9.2 dB above its low-frequency level at tt, ss_cold and ff_hot
(bw, `signoff sim` runs on the netlists of commit 2429dc6, extracted core). That rise is the linear term of the
direct x path that the FVF loop does not cancel at high frequency (the design review's R9), so the
bandwidth row drives y. The xpath and channel_narrow benches, which have no rows, were not run again
on this revision.

Crossings (`make crossings`, doc/crossings.md, generated): each block's shortest bench, extracted
core, no mismatch, at six crossings: ss at 1.62 V with -20 C and with 85 C, ff at 1.62 V and 85 C
and at 1.98 V and -20 C, all four with typical resistors and capacitors, and ss (1.62 V, -20 C)
with them low and ff (1.98 V, 85 C) with them high. On the netlists of commit 2429dc6 every row is
met at all six. The thinnest margins are the ramp reference's settling, 5.5 us against 5.5 at ff,
85 C, 1.98 V with R and C high, and the y bandwidth at 85 C, 5.77 MHz at ss, 1.62 V (the row asks
for 5 MHz at ss_cold only). The FVF loops read 55.7 degrees at ss, -20 C, 1.62 V with R and C low
and 58.9 at ff, -20 C, 1.98 V with typical R and C. The sine reads 56 (ff, -20 C, 1.98 V) to 73
(ss, 85 C, 1.62 V) in its worst frame, and 100 mV DC reads 127 at every crossing. The squarer's
configuration runs one more case in CI, ff at 1.98 V and -20 C with R and C low, where the FVF
loops are fastest (the FVF note for that corner).

## What is open

Everything still open is a row of `signoff/pending`, which CI prints. In short:

- At tt the mean code of a 1 MHz sine over four frames is about 10 % below the code of the DC level
  of the same mean square (65.25 against 73, channel_ms on commit 68b4371, and 64.75 against 73 in
  the clean-clone CI run of 8c54073). The row mean_square_match is the distance from the DC code to
  the sine's highest frame, and it stays open after three recorded attempts: 8.2 % at tt before the
  channel decks' new time steps, 9.6 % with them (one frame reads 66 in place of 67). Most of the
  loss is the FVF loops' own response at 1 MHz, and loops fast enough for the row held only 30
  degrees of phase margin (the mean-square match note).
- CI took 55 minutes and 406 CPU-minutes on this machine in the clean-clone run of bdd794e, the first
  timed run with the I/Q pair, and 5663 s in the landing run of c09b4b5, against the specification's
  aim of 30 minutes. The clean-clone run of 8c54073, without the pair, took 91 minutes and 667
  CPU-minutes, so the machine's speed varies by more than the pair's about 4,300 run-seconds (the CI
  time note).
- The pair's record over 30 mismatch seeds has run its iq_match half only (section "The I/Q pair").
- The output offset reads -3.09 ... +2.96 % of FS at 3 sigma of 30 seeds, against +-3, in the
  clean-clone CI run of bdd794e. The Miller capacitors carry no DC, but their mismatch draws gave
  every later device new numbers, and sigma reads 1.01 % of FS against 0.95 % before: the row sits
  at its limit with either set of draws.
- In the same run the idle bench's seed 16 reads frames 0, 3 and 0 with no input. The bench asks one
  code of every frame of a DC input, so that seed gives no value, and the idle row is open; its
  highest frame, 3, is within the row's 6.

## Use

Two commands set up and run everything on a fresh machine with the tools below installed:

```
make channel     # the main job: the whole channel at the typical corner
make test        # lint, the measurement tests, then the sign-off of every configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs one bench at one corner. The benches of the rows are sqlaw,
offset (30 mismatch seeds), bw, fvf, feedthrough, range, comp_noise, startup, ramp_startup,
power, channel, channel_zero, channel_dc, channel_ms, channel_lf, comparator_dc, ramp_op, ramp_ref,
ramp_ratio, yflat, loops, and for the I/Q pair loops_iq, iq_quad, power_iq and backend (the pair's
shared ramp beside the channel's). The others record the design: squarer_op, bias_op, xpath,
channel_narrow and iq_match. `make lint` reads the RTL of the channel's and the pair's tops through
slang in Yosys and fails on any warning, `make flow` takes the conversion control through the
OpenROAD flow into `build/flow/`, and `make flow-iq` takes the pair's into `build/flow_iq/`. `make
backend-wide` runs the backend bench's crosstalk on the wide range at three corners
(doc/records/backend-wide.md). `make layout` draws the squarer core into
`build/layout/` (Magic), and `make crossings` runs the shortest bench of each block at the
crossings of the supply, temperature and process ranges and writes `doc/crossings.md`. `make
model-blocks` prints the model's figures at one corner, `make model` compares the model with the
transistor channel (at tt), and `make model-records` writes the model's records to
`doc/records/` (about 15 minutes).

The project needs `signoff`, the sign-off command installed on the design machine. It runs every
bench at the typical, slow and fast corners, holds each figure to the specification and prints what
is still open from `signoff/pending`. Only a run whose last line reads SIGNOFF PASS is signed off.
It also needs ngspice (with d_cosim and Icarus's ivlng), Icarus Verilog, Yosys (with its built-in
slang front end), OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, Magic and netgen,
Python 3 with numpy, scipy, pytest and matplotlib, and the SKY130 PDK under `$PDK_ROOT`.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one block a file, and `twisq_channel.spice` and `twisq_iq.spice` joining them |
| `rtl/` | conversion control in SystemVerilog, the pair's top, and the co-simulation tops of the channel and the pair |
| `flow/` | the conversion control's OpenROAD flow: configuration, constraints, hooks and the script that runs and times it |
| `layout/` | the Magic Tcl script that draws the squarer core from the kit's device generators |
| `sim/` | ngspice benches, one a figure |
| `twisq/` | Python package: the measurements run as post scripts of the benches, the model (`model.py`), its bench (`model_bench.py`), its records (`records.py`) and the pair's mismatch record (`iq_records.py`) |
| `tests/` | pytest tests of the measurements (their inputs are written by the generators in `tests/cases/` at the start of each run, or kept there as small hand-made files), the logic testbench and the planted faults |
| `signoff/` | sign-off configurations (the channel, and the drawn squarer core alone), the copy of the locked limits, and the pending list |
| `crossings/` | the configuration and script of `make crossings` |
| `doc/` | datasheet (its figures table generated by `doc/datasheet_table.py`), design review, notes on design failures, the crossings report (generated), the model records (`doc/records/`, generated by `make model-records`), and plots with the scripts that draw them |
