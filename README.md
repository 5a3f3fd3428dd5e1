# twisq

twisq is a mean-square signal-strength detector for the baseband of a narrowband SKY130 receiver.
It takes a differential baseband signal and gives the AGC loop a 7-bit power code, over a wide range
(100 mV peak differential) and a narrow range (50 mV peak). The signal drives both inputs of a
four-quadrant multiplier built on the flipped voltage follower (FVF), so the multiplier squares it.
A passive two-section RC low-pass averages the square, and a single-slope converter turns the average
into a code. The ramp current comes from a square-law replica held at a set overdrive, so the
conversion gain tracks the squarer's transconductance over process and temperature.

Full scale (code 127) is the filtered output for a 100 mV differential DC input on the wide range.
A 100 mV-peak sine averages half of that and reads about 64 times the y coupling ratio.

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

RESULTS_TABLE

## Use

Two commands set up and run everything on a fresh machine with the tools below installed:

```
make channel     # the main job: the whole channel at the typical corner
make test        # the measurement tests, then the sign-off of every configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: sqlaw, offset, bw, fvf,
feedthrough, range, comp_noise, startup, power, channel).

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
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review and notes on design failures |
