"""The model's bench: block simulations and the model's figures, or with --channel its comparison with the transistors
(the channel at three sine levels and the I/Q pair in quadrature)."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from twisq.measure import MeasureError, codes_at_valid, square_law_fit
from twisq.model import (CLOCK_S, RAMP_CLOCKS, Channel, Pair, Squarer, code_sum, edge_time, fit_filter,
                          fit_ramp)
from twisq.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
INPUT_FREQUENCY = 1e6
SETTLED_S = 6e-6
RECORD_S = 21.7e-6
MID_CODE = 65

# sim/model/converter.spice releases the ramp 300 ps after this clock edge, as the logic would
RELEASE_EDGE = 150

# sine levels (V peak) of the comparison with the transistors, wide range
LEVELS = (0.1, 0.075, 0.05)

# the front end's tones, at the input frequency
TONE_FREQUENCIES = (INPUT_FREQUENCY,)
TONE_AMPLITUDES = (0.025, 0.05, 0.075, 0.1)

# simulations side by side, one thread each
WORKERS = 4


class BenchError(RuntimeError):
    """A simulation failed or left out what the model needs."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through the sign-off tool")
    return value


def deck_text(title, *body_paths):
    """A run deck: the title, the corner's header and netlist, then each deck after its title line."""
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    for path in body_paths:
        lines += (ROOT / path).read_text().splitlines()[1:]
    return "\n".join(lines) + "\n"


def channel_deck(folder, amplitude):
    """The channel deck with the logic's co-simulation linked into the run folder."""
    link_logic(folder, "twisq_logic.vvp")

    logic = (ROOT / "spice/twisq_logic.spice").read_text()
    logic, count = re.subn(r'sim_args=\["[^"]*"\]', 'sim_args=["./cosim"]', logic)
    if count != 1:
        raise BenchError("spice/twisq_logic.spice has no single sim_args to point at the run folder")
    channel = [line for line in (ROOT / "spice/twisq_channel.spice").read_text().splitlines()
               if not line.lower().startswith(".include")]
    parts = [
        f"model comparison: channel, 1 MHz sine of {amplitude * 1000:g} mV peak, wide range",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        logic,
        "\n".join(channel),
        f".param sig_amp={amplitude} sig_freq=1meg sig_dc=0 range_level=0 record_stop={RECORD_S}",
        (ROOT / "sim/channel_drive.spice").read_text(),
        (ROOT / "sim/channel_source.spice").read_text(),
        (ROOT / "sim/channel_record.spice").read_text(),
        ".end",
    ]
    return "\n".join(parts) + "\n"


def link_logic(folder, vvp_name):
    """Link the logic's co-simulation into the run folder as ./cosim."""
    vvp = ROOT / "build/rtl" / vvp_name
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing: run make rtl first")
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "cosim"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)


def inlined(path):
    """A project file with each .include of another project file put in its place.

    The logic's d_cosim is pointed at ./cosim, so the run folder needs no copy of the project.
    """
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).is_file():
            lines += inlined(words[1]).splitlines()
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    if "sim_args=" in text:
        text, count = re.subn(r'sim_args=\["[^"]*"\]', 'sim_args=["./cosim"]', text)
        if count != 1:
            raise BenchError(f"{path} holds {count} logic models, not one, to point at the run folder")
    return text


def pair_deck(folder):
    """The pair's quadrature bench, with the pair's logic linked into the run folder."""
    link_logic(folder, "twisq_logic_iq.vvp")
    body = inlined(PAIR_DECK).splitlines()[1:]
    parts = ["model comparison: I/Q pair, quadrature 1 MHz sines of 100 mV peak, wide range",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"] + body
    return "\n".join(parts) + "\n"


def start(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(name, process, folder):
    if process.wait() != 0:
        raise BenchError(f"the {name} simulation failed, see {folder / 'run.log'}")
    log = (folder / "run.log").read_text()
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise BenchError(f"the {name} simulation reported an error, see {folder / 'run.log'}")
    return log


def printed(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times, not once")
    return float(found[0])


# front end

def front_parameters(folder, tone_logs):
    """The squarer's parabola and tones, the y path and the filter (see twisq.model.Squarer)."""
    plot = read_raw(folder / "front" / "front_dc.raw")
    v = np.real(plot[plot.scale])
    (c2, c1, c0), residuals, full_scale = square_law_fit(v, np.real(plot["out"]), 0.1)
    square_law_pct = float(np.max(np.abs(residuals)) / full_scale * 100)

    paths = read_raw(folder / "front" / "front_ac_y.raw")
    probe = read_raw(folder / "front" / "front_ac_z.raw")
    f = np.real(paths[paths.scale])
    y_gain = paths["y"] / paths["x"]
    band = np.real(probe[probe.scale]) <= 5e6
    low_pass = fit_filter(np.real(probe[probe.scale])[band], probe["filt"][band] / probe["out"][band])

    mean = np.zeros((len(TONE_FREQUENCIES), len(TONE_AMPLITUDES)), dtype=complex)
    first = np.zeros_like(mean)
    second = np.zeros_like(mean)
    for i, frequency in enumerate(TONE_FREQUENCIES):
        for j, amplitude in enumerate(TONE_AMPLITUDES):
            log = tone_logs[tone_name(frequency, amplitude)]
            mean[i, j] = printed(log, "tone_mean") - c0
            first[i, j] = printed(log, "tone_c1") - 1j * printed(log, "tone_s1")
            second[i, j] = printed(log, "tone_c2") - 1j * printed(log, "tone_s2")
    squarer = Squarer(c0=float(c0), c1=float(c1), c2=float(c2), tone_frequencies=np.array(TONE_FREQUENCIES),
                      tone_amplitudes=np.array(TONE_AMPLITUDES), tone_mean=mean, tone_first=first, tone_second=second)

    _, first_tone, _ = squarer.tones(0.1, INPUT_FREQUENCY)
    low = f < 1e5
    figures = {
        "fs_mv": squarer.full_scale * 1000,
        "square_law_error_pct": square_law_pct,
        "y_gain_dc": float(abs(y_gain[0])),
        "y_gain_1mhz": float(np.interp(np.log10(INPUT_FREQUENCY), np.log10(f), np.abs(y_gain))),
        "y_crossover_hz": float(f[low][np.argmax(np.abs(np.angle(y_gain[low])))]),
        "mean_square_gain_1mhz": squarer.mean_square_gain(0.1, INPUT_FREQUENCY),
        "x_residual_1mhz_pct": float(abs(first_tone) / squarer.full_scale * 100),
        "filter_pole1_khz": float(low_pass.poles_hz[0] / 1e3),
        "filter_pole2_khz": float(low_pass.poles_hz[1] / 1e3),
    }
    return squarer, low_pass, figures


def tone_name(frequency, amplitude):
    return f"tone_{frequency / 1e3:g}khz_{amplitude * 1000:g}mv"


def tone_deck(frequency, amplitude, corner):
    text = deck_text(f"model tone {amplitude * 1000:g} mV at {frequency / 1e3:g} kHz, {corner}",
                     "sim/model/front_end.spice", "sim/model/tones.spice")
    head, _, rest = text.partition("\n")
    return f"{head}\n.param tone_amp={amplitude} tone_freq={frequency}\n{rest}"


# converter

CONVERTER_RANGES = ("wide", "narrow")


def converter_deck(range_name, corner):
    text = deck_text(f"model converter, {range_name} range, {corner}", "sim/model/converter.spice")
    head, _, rest = text.partition("\n")
    return f"{head}\n.param converter_range={CONVERTER_RANGES.index(range_name)}\n{rest}"


def converter_parameters(folder, logs):
    ramps = {}
    offsets = {}
    release = float(edge_time(RELEASE_EDGE))
    for range_name in CONVERTER_RANGES:
        plot = read_raw(folder / f"converter_{range_name}" / f"converter_{range_name}.raw")
        t = np.real(plot[plot.scale])
        ramp = np.real(plot["dr"])
        level = np.real(plot["df"])
        decision = np.real(plot["cmpd"])
        offset = printed(logs[f"converter_{range_name}"], f"offset_{range_name}")

        fit = (t >= release + 50e-9) & (t <= release + RAMP_CLOCKS * CLOCK_S)
        if np.count_nonzero(fit) < 100:
            raise BenchError(f"the {range_name} ramp has too few points after its release")
        shape = fit_ramp(t[fit] - release, ramp[fit])

        half = 0.5 * float(environment("SIGNOFF_VDD"))
        rising = np.flatnonzero((decision[:-1] < half) & (decision[1:] >= half) & (t[:-1] > release))
        if rising.size == 0:
            raise BenchError(f"the comparator never trips on the {range_name} range")
        i = rising[0]
        trip = t[i] + (t[i + 1] - t[i]) * (half - decision[i]) / (decision[i + 1] - decision[i])
        target = float(np.interp(trip, t, level)) + offset
        crossing = release + _time_at(shape, target)
        shape.delay = float(trip - crossing)
        ramps[range_name] = shape
        offsets[range_name] = offset
    return ramps, offsets


def _time_at(ramp, level):
    roots = np.roots([ramp.curvature, ramp.slope, ramp.pedestal - level])
    real = roots[np.abs(roots.imag) < 1e-12].real
    real = real[(real > 0) & (real < 2 * RAMP_CLOCKS * CLOCK_S)]
    if real.size == 0:
        raise BenchError(f"the fitted ramp never reaches {level * 1000:.2f} mV")
    return float(real.min())


# channel runs

# The pair's comparison runs its quadrature bench, which records iq.raw with both codes.
PAIR_DECK = "sim/iq_quad.spice"
PAIR_RAW = "iq.raw"
PAIR_NAME = "pair_100mv"

def transistor_codes(folder):
    plot = read_raw(folder / "channel.raw")
    bits = [plot[f"code{bit}"] for bit in range(7)]
    times, codes = codes_at_valid(plot["time"], plot["valid"], bits, 0.5 * float(environment("SIGNOFF_VDD")))
    keep = times >= SETTLED_S
    return list(zip(times[keep], codes[keep]))


def pair_codes(folder):
    """(VALID time, code) after 6 us of I and of Q, from the pair's record."""
    plot = read_raw(folder / PAIR_RAW)
    half = 0.5 * float(environment("SIGNOFF_VDD"))
    codes = []
    for name in ("i", "q"):
        bits = [plot[f"code_{name}{bit}"] for bit in range(7)]
        times, values = codes_at_valid(plot["time"], plot["valid"], bits, half)
        keep = times >= SETTLED_S
        codes.append(list(zip(times[keep], values[keep])))
    return codes


def settled(codes):
    return [(t, c) for t, c in codes if t >= SETTLED_S]


def worst(codes):
    values = np.array([c for _, c in settled(codes)])
    if values.size == 0:
        raise BenchError("no frame ends after 6 us")
    return int(values[np.argmax(np.abs(values - MID_CODE))])


def compare(model_codes, channel_codes):
    """Largest code difference over the frames that both hold, matched by their VALID time."""
    if len(channel_codes) < 4:
        raise BenchError(f"the transistor channel gave {len(channel_codes)} frames after 6 us, not 4")
    errors = []
    for time, code in channel_codes:
        match = [c for t, c in model_codes if abs(t - time) < 0.1e-6]
        if len(match) != 1:
            raise BenchError(f"the model has no frame ending at {time * 1e6:.2f} us")
        errors.append(abs(match[0] - int(code)))
    return max(errors)


def decks(corner, channel):
    """(name, deck maker) pairs of every simulation, longest first."""
    made = []
    if channel:
        made.append((PAIR_NAME, pair_deck))
        made += [(channel_name(amplitude), lambda path, a=amplitude: channel_deck(path, a)) for amplitude in LEVELS]
    # one converter run a range, since they are the longest block runs
    for range_name in CONVERTER_RANGES:
        made.append((f"converter_{range_name}", lambda path, r=range_name: converter_deck(r, corner)))
    for name, bodies in (("front", ("sim/model/front_end.spice", "sim/model/front.spice")),
                         ("comp_noise", ("sim/comp_noise.spice",))):
        made.append((name, lambda path, n=name, b=bodies: deck_text(f"model {n} at {corner}", *b)))
    for frequency in TONE_FREQUENCIES:
        for amplitude in TONE_AMPLITUDES:
            made.append((tone_name(frequency, amplitude), lambda path, f=frequency, a=amplitude: tone_deck(f, a, corner)))
    return made


def run_all(folder, decks):
    """Run (name, deck maker) pairs in folder/name, WORKERS at a time; returns their logs by name."""
    logs, running = {}, []
    queue = list(decks)
    while queue or running:
        while queue and len(running) < WORKERS:
            name, make = queue.pop(0)
            path = folder / name
            path.mkdir(parents=True, exist_ok=True)
            running.append((name, path, start(path, make(path))))
        done = [run for run in running if run[2].poll() is not None]
        if not done:
            time.sleep(0.5)
        for run in done:
            running.remove(run)
            name, path, process = run
            logs[name] = finish(name, process, path)
    return logs


def channel_name(amplitude):
    return f"channel_{amplitude * 1000:g}mv"


def build_model(folder, logs):
    """The model from the block runs, with its own figures."""
    squarer, low_pass, values = front_parameters(folder, logs)
    ramps, offsets = converter_parameters(folder, logs)
    noise = printed(logs["comp_noise"], "vn_uv") * 1e-6
    channel = Channel(squarer=squarer, filter=low_pass, ramps=ramps, offset=offsets["wide"])

    values.update({
        "gain_wide_code_per_mv": 1e-3 / channel.lsb("wide"),
        "gain_narrow_code_per_mv": 1e-3 / channel.lsb("narrow"),
        "range_ratio": channel.lsb("wide") / channel.lsb("narrow"),
        "ramp_wide_v_per_us": ramps["wide"].slope * 1e-6,
        "ramp_narrow_v_per_us": ramps["narrow"].slope * 1e-6,
        "pedestal_wide_mv": ramps["wide"].pedestal * 1000,
        "ramp_nonlinearity_wide_pct": ramps["wide"].nonlinearity_pct,
        "ramp_nonlinearity_narrow_pct": ramps["narrow"].nonlinearity_pct,
        "comparator_offset_mv": offsets["wide"] * 1000,
        "comparator_delay_wide_ns": ramps["wide"].delay * 1e9,
        "comparator_delay_narrow_ns": ramps["narrow"].delay * 1e9,
        "offset_code": channel.dc_code_real(0.0),
        "full_scale_code": channel.dc_code_real(0.1),
        "code_dc": worst(channel.run(0.0, dc=0.1)),
        "code_sine": worst(channel.run(0.1)),
        "code_sine_narrow": worst(channel.run(0.05, range_name="narrow")),
        "noise_code_rms": noise / channel.lsb("wide"),
    })

    # the pair in quadrature, with no mismatch
    codes_i, codes_q = Pair.matched(channel).run(0.1)
    sums = [code for _, code in settled(code_sum(codes_i, codes_q))]
    values.update({"pair_code_i": worst(codes_i), "pair_code_q": worst(codes_q),
                   "pair_sum_min": min(sums), "pair_sum_max": max(sums), "pair_sum_spread": max(sums) - min(sums)})
    return channel, noise, values


def comparison(folder, channel):
    """The transistor channel against the model at each level, frame by frame."""
    values = {}
    worst_error = 0
    for amplitude in LEVELS:
        measured = transistor_codes(folder / channel_name(amplitude))
        modelled = channel.run(amplitude)
        error = compare(modelled, measured)
        label = f"{amplitude * 1000:g}mv"
        values[f"transistor_code_{label}"] = worst(measured)
        values[f"model_code_{label}"] = worst(modelled)
        values[f"code_error_{label}"] = error
        worst_error = max(worst_error, error)
    values["code_error"] = worst_error

    # the pair in quadrature, both codes frame by frame
    measured_i, measured_q = pair_codes(folder / PAIR_NAME)
    modelled_i, modelled_q = Pair.matched(channel).run(LEVELS[0])
    errors = {"i": compare(modelled_i, measured_i), "q": compare(modelled_q, measured_q)}
    for name, measured, modelled in (("i", measured_i, modelled_i), ("q", measured_q, modelled_q)):
        values[f"pair_transistor_code_{name}"] = worst(measured)
        values[f"pair_model_code_{name}"] = worst(modelled)
        values[f"pair_code_error_{name}"] = errors[name]
    values["pair_code_error"] = max(errors.values())
    return values


def evaluate(folder, logs, corner, with_channel):
    """The figures to print: the model's own, or with the channel its comparison with the transistors."""
    channel, noise, values = build_model(folder, logs)
    squarer = channel.squarer
    parameters = {
        "corner": corner,
        "squarer": {"c0": squarer.c0, "c1": squarer.c1, "c2": squarer.c2,
                    "tone_frequencies": list(TONE_FREQUENCIES), "tone_amplitudes": list(TONE_AMPLITUDES),
                    "tone_mean": _pairs(squarer.tone_mean), "tone_first": _pairs(squarer.tone_first),
                    "tone_second": _pairs(squarer.tone_second)},
        "filter": {"a": channel.filter.a, "b": channel.filter.b},
        "ramps": {name: vars(ramp) for name, ramp in channel.ramps.items()},
        "offset": channel.offset,
        "noise": noise,
        "figures": values,
    }
    if with_channel:
        values = parameters["comparison"] = comparison(folder, channel)
    (folder / "params.json").write_text(json.dumps(parameters, indent=1))
    return values


def _pairs(table):
    return [[[z.real, z.imag] for z in row] for row in table]


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--channel", action="store_true",
                        help="also run the transistor channel at three sine levels and the pair in quadrature, and print the comparison")
    return parser.parse_args(argv)


def figures(with_channel):
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    logs = run_all(folder, decks(corner, with_channel))
    return evaluate(folder, logs, corner, with_channel)


def main(argv=None):
    options = arguments(argv)
    try:
        values = figures(options.channel)
    except (BenchError, MeasureError, OSError, ValueError, KeyError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
