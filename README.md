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
