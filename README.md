# twisq

twisq is a mean-square signal-strength detector for the baseband of a narrowband SKY130 receiver.
It takes a differential baseband signal and gives the AGC loop a 7-bit power code, over a wide range
(100 mV peak differential) and a narrow range (50 mV peak). The signal drives both inputs of a
four-quadrant multiplier built on the flipped voltage follower (FVF), so the multiplier squares it.
A passive two-section RC low-pass averages the square, and a single-slope converter turns the average
into a code. The ramp current comes from a square-law replica held at a set overdrive, so the
conversion gain tracks the squarer's transconductance over process and temperature.

A 100 mV-peak sine at 1 MHz reads about 65 on the wide range at the typical corner, and the
narrow range has four times the conversion gain.

## Block diagram

```
 INP ──┬──────────────── XP ┐                                           CODE[6:0], VALID, CODE_RANGE
 INN ──┼─┬────────────── XN ┤                                                  ▲
       │ │                  │ twisq_squarer ─OUTP/N─ twisq_filter ─┐    ┌──────┴──────┐
       └─┴─ twisq_input ─ YP/YN  (FVF multiplier,   (2 RC sections)└───►│ twisq_      │ CMP  ┌───────────┐
            (AC coupling,          R_L to VC)                           │ comparator  ├─inv─►│ twisq_ctrl│◄─ CLK, RST_N, RANGE
             bias at VCMY)                                   RAMP, VREF │ (lvt DDA)   │      │ (RTL)     │
 VOV ─► twisq_ramp: overdrive replica → VCMX, ramp units 4/1 ──────────►└─────────────┘      └─┬───────┬─┘
          ▲ RAMP_RST, RANGE_SEL (kit buffers) ◄────────────────────────────────────────────────┘       │
 twisq_bias: beta multiplier with start-up → VBP, VBN, VCMY, VC                                      ◄──┘
```

## How it works

The squarer is the four-quadrant FVF multiplier with both inputs on the signal. Four nfet_01v8
input devices (M1 to M4, L = 12 um, four units each) take the x input, which is DC-coupled and
biased at VCMX. Two differential FVF cells in pfet_01v8 (M5/M6 and M8/M9, with the shunt devices
M7 and M10) take the y input through twisq_input, which AC-couples it and biases it at VCMY. One
R_L from each output to the shared node VC gives

    OUTP - OUTN = 2 R_L sqrt(Kn Kp) V^2

so a 100 mV differential DC input gives a full-scale output FS of about 100 mV at tt. Both FVF
cells take YP on M5 and YN on M6. The cell whose y moves with its own x then swings its node X by
about 0.24 V and its shunt current by about 5 to 1 over the range, so M7 and M10 are wide.

VCMX comes from the overdrive replica in twisq_ramp. A diode M_b of four times the width of M_a,
with its source at the bench-set level VOV and its body on its source, forces M_a to twice the
overdrive, so the replica carries I_rep = 4 K_a VOV^2 and the x devices run at the overdrive VOV at
every corner. The ramp current is a copy of I_rep, so the conversion gain goes as
R_L C_r sqrt(Kp/Kn) / VOV^2 and the mobility cancels to first order. What is left moves with R_L C_r.

The filter has two RC sections a leg (about 190 kHz overall with R_L). The comparator is a
differential-difference stage of two pfet_01v8_lvt pairs: pair A on the filtered outputs and pair
B on RAMP against VREF, which is also the level the ramp resets to. The conversion control holds
the ramp in reset for 8 clocks, lets it run for 128 and latches the first ramp clock at which the
synchronised comparator output is high, with the synchroniser latency taken off.

| quantity | value (tt) | source |
|---|---|---|
| VOV (bench-set x overdrive) | 0.2 V | design choice, see below |
| squarer full scale FS | 102 mV | sqlaw |
| y coupling ratio at 1 MHz | 0.83 | input_hp |
| VC / VCMY / VCMX / VREF | 0.54 / 0.17 / 0.73 / 0.56 V | bias and ramp_op benches |
| I_ref / I_rep | 9.8 / 1.29 uA | startup, ramp_op |
| wide / narrow ramp | 18.9 / 4.7 mV/us | range |
| conversion gain, wide / narrow | 1.70 / 6.79 codes/mV | range |

The ramp is set so that the 100 mV-peak sine, after the y coupling ratio, reads near 65 at tt.
The squarer's FS (y driven directly) then corresponds to about 170 codes, above the clamp at 127.

## Departures from the plan

| item | plan | here | reason |
|---|---|---|---|
| x overdrive VOV | 0.15 V | 0.2 V | At 0.15 V the y gate would have to sit near -0.1 V at ss_cold and +100 mV, below VSS |
| FVF y sense | each cell in opposite phase to its x | both cells YP on M5, YN on M6 | The product is a square only when both cells see the same y difference |
| replica diode | M_a | M_b | With M_a as the diode the replica loop has a gain of 2 and runs to the rail |
| lvt devices | comparator pairs only | also in the comparator load, the ramp mirror cascodes, and the VC and VCMY references of twisq_bias | Headroom at 1.62 V and ss_cold (cascodes that share the mirror gate, a VC level that holds over corners) |
| VREF | near VC | resistor divider in twisq_ramp, 0.56 V at tt | |
| C_r | to VSS | between RAMP and VREF | The reset then shorts its charge locally |

The ports are those of the plan. twisq_ramp keeps its VBP port unconnected inside, because the
replica sets every current of the block.

## Channel ports

| port | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, both at 1.62 to 1.98 V |
| INP, INN | in | differential baseband input, DC common mode from VCMX |
| VCMX | out | x common mode for the source (a gate-level output, drive it through a buffer) |
| VOV | in | bench-set overdrive, 0.2 V |
| CLK, RST_N | in | 32 MHz conversion clock, active-low reset |
| RANGE | in | 0 wide (100 mV peak), 1 narrow (50 mV peak), sampled at frame start |
| CODE[6:0], VALID, CODE_RANGE | out | code, one-clock valid pulse, range of the code |

## Results

Every figure below comes from `signoff run signoff/twisq.toml` on the schematic with junction
areas and estimated wire loads (no block is drawn yet), at the corners of the locked limits: tt
(1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C,
low). The bench named in each row made the figure. Rows marked open are in `signoff/pending`.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| square-law error, % FS | sqlaw | <= 3 | 0.97 | 1.10 | 0.77 | met on the schematic |
| output offset, mean +- 3 sigma of 30 seeds, % FS | offset | +-3 | -2.42 ... +2.65 | | | met |
| bandwidth from y, MHz | bw | >= 5 at ss_cold | | 10.4 | | met on the schematic |
| FVF phase margin, worst of six, deg | fvf | >= 50 | 60.0 | 60.5 | 60.3 | met on the schematic |
| channel code, 1 MHz 100 mV peak, worst of 4 frames | channel | 40 ... 90 | 69 (65 ... 69) | 88 (83 ... 88) | 45 (45 ... 54) | met |
| narrow-to-wide gain ratio | range | 3.84 ... 4.16 | 3.99 | 3.99 | 4.00 | met |
| analog power, mW | power | <= 0.8 at tt | 0.62 | | | met |
| reference current after start-up, uA | startup | >= 2 | 9.8 | 6.6 | 14.3 | met |
| replica current after start-up, uA | startup | >= 0.2 | 1.32 | 1.51 | 1.15 | met |
| logic bench failures / unknown outputs | ctrl_tb | 0 / 0 | 0 / 0 | | | met |
| model agreement, codes | model | <= 2 | | | | open: no model yet |
| OpenROAD flow: violations and slacks | flow | 0, >= 0 | | | | open: not run yet |
| feedthrough, % FS (stretch) | feedthrough | <= 1 | 1.51 | 1.18 | 3.40 | missed (stretch, gates nothing) |
| comparator noise, uV rms, estimate from .noise (stretch) | comp_noise | <= 300 | 223 | 188 | 282 | met |

![Squarer DC transfer and residual from the best-fit parabola at three corners](doc/plots/sqlaw_transfer.png)

The plot is the sqlaw bench of the same run (schematic), drawn by `doc/plots/sqlaw_transfer.py`.

The project adds three rows of its own, from the design review:

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| code for 100 mV differential DC | channel_dc | >= 120 | 0 | 0 | 0 | open: y is AC-coupled |
| comparator tail margin with a 50 kHz full-scale tone, mV | channel_lf | >= 100 | 581 | 199 | 950 | met |
| comparator trip offset, mean +- 3 sigma of 30 seeds, mV | comparator_dc | +-2 | -21.2 ... +23.6 | | | open |

The rows that the specification judges on the extracted core (square law, bandwidth, phase
margin, feedthrough) are held to the schematic until the core is drawn; the layout stands in
`signoff/pending`.

Other figures at tt, each from `signoff sim signoff/twisq.toml BENCH --corner tt`: the x-path
residual at 1 MHz is 7.8 % of FS at the squarer output (xpath), the x-input response falls 3 dB
at 2.1 MHz (bw), and the idle channel reads 0 on two of four mismatch seeds and 24 on the other two
(channel_zero), which is the comparator's offset. On the narrow range a 50 mV-peak sine at 1 MHz
reads 65 to 72 over four frames at tt, 80 to 93 at ss_cold and 45 to 60 at ff_hot (channel_narrow,
`signoff sim` at each corner).

## What is open

- A 100 mV DC input reads 0, because y is AC-coupled (R_b C_c = 20 us). Low tones
  (a few kHz) lose much of their product the same way. A DC path for y is not built yet.
- The comparator's mismatch offset is 7.5 mV sigma, about 13 codes on the wide range and 50 on
  the narrow one. Two designs that cut it below 1 mV were tried and left out: one slowed the
  comparator and broke the range ratio, the other's delay moved with the input level and its noise
  estimate was about 1 mV (comparator offset note).
- The squarer's block benches (sqlaw, offset, bw, fvf, feedthrough, squarer_op) take VCMX from a
  behavioural stand-in of the replica in the bench (`sim/squarer_xbias.spice`), not from
  twisq_ramp, whose replica uses narrower devices. The whole-channel benches use twisq_ramp.
- The code moves with R_L C_r over corners (88 at ss_cold, 45 at ff_hot against 69 at tt).
- The Python model, the OpenROAD flow of the logic, the drawn core, the datasheet and the runs at
  the crossings of the specification's ranges are not built yet.

## Use

Two commands set up and run everything on a fresh machine with the tools below installed:

```
make channel     # the main job: the whole channel at the typical corner
make test        # the measurement tests, then the sign-off of every configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs one bench at one corner. The benches of the rows are sqlaw,
offset (30 mismatch seeds), bw, fvf, feedthrough, range, comp_noise, startup, power, channel,
channel_dc, channel_lf and comparator_dc. The others record the design: squarer_op, ramp_op,
bias_op, input_hp, xpath, channel_zero and channel_narrow.

The project needs `signoff`, the sign-off command installed on the design machine. It runs every
bench at the typical, slow and fast corners, holds each figure to the specification and prints what
is still open from `signoff/pending`. Only a run whose last line reads SIGNOFF PASS is signed off.
It also needs ngspice (with d_cosim and Icarus's ivlng), Icarus Verilog, Yosys, Python 3 with numpy,
scipy, pytest and matplotlib, and the SKY130 PDK under `$PDK_ROOT`.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one block a file, and `twisq_channel.spice` joining them |
| `rtl/` | conversion control in SystemVerilog, and its co-simulation top |
| `sim/` | ngspice benches, one a figure |
| `twisq/` | Python measurement package, run as post scripts of the benches |
| `tests/` | pytest tests of the measurements (their inputs are written by the generators in `tests/cases/` at the start of each run), the logic testbench and the planted faults |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review, notes on design failures, and plots with the scripts that draw them |
