"""Model records too long for CI: code against level and frequency, over mismatch and with noise."""

import argparse
import csv
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from twisq import model_bench
from twisq.model import Channel, Filter, Ramp, Squarer, code_sum

CORNERS = ("tt", "ss_cold", "ff_hot")
SEED = 20261225
DRAWS = 1000
NOISE_FRAMES = 1000

# tones of the front end for the frequency record, at 100 mV peak
TONE_FREQUENCIES = (50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6)
RECORD_FREQUENCIES = (100, 300, 1e3, 3e3, 10e3, 30e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6)
PHASES = 16


class RecordError(RuntimeError):
    """A run that the records need is missing or incomplete."""


def model_folder(build, corner):
    folder = (Path(build) / f"model_blocks_{corner}" / "spec" / "model_blocks" / corner).resolve()
    if not (folder / "params.json").is_file():
        raise RecordError(f"{folder / 'params.json'} is missing: run the model_blocks bench at {corner} first")
    return folder


def comparison_figures(build):
    """The model against the transistor channel, from the model bench's run at tt."""
    path = (Path(build) / "model" / "spec" / "model" / "tt" / "params.json").resolve()
    if not path.is_file():
        raise RecordError(f"{path} is missing: run the model bench at tt first")
    figures = json.loads(path.read_text()).get("comparison")
    if not figures:
        raise RecordError(f"{path} holds no comparison with the channel")
    return figures


def load_channel(folder):
    """The model of one corner, from the bench's params.json."""
    params = json.loads((folder / "params.json").read_text())
    sq = params["squarer"]

    def table(name):
        return np.array([[complex(re_, im) for re_, im in row] for row in sq[name]])

    squarer = Squarer(c0=sq["c0"], c1=sq["c1"], c2=sq["c2"],
                      tone_frequencies=np.array(sq["tone_frequencies"]),
                      tone_amplitudes=np.array(sq["tone_amplitudes"]),
                      tone_mean=table("tone_mean"), tone_first=table("tone_first"), tone_second=table("tone_second"))
    ramps = {name: Ramp(**values) for name, values in params["ramps"].items()}
    channel = Channel(squarer=squarer, filter=Filter(**params["filter"]), ramps=ramps, offset=params["offset"],
                      noise=params["noise"])
    return channel, params


def frequency_squarer(folder, channel, corner):
    """The front end with tones at TONE_FREQUENCIES (100 mV peak), run with the bench's header and netlist.

    ngspice needs the start-up file that the sign-off tool wrote for the bench's run (the kit's
    compatibility mode among others), which lies three folders up from the run.
    """
    start_up = folder.parents[2] / "spice"
    if not (start_up / ".spiceinit").is_file():
        raise RecordError(f"{start_up / '.spiceinit'} is missing: the model run is incomplete")
    os.environ["SPICE_USERINIT_DIR"] = str(start_up)
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    decks = [(model_bench.tone_name(f, 0.1), lambda path, f=f: model_bench.tone_deck(f, 0.1, corner))
             for f in TONE_FREQUENCIES]
    logs = model_bench.run_all(folder / "records", decks)

    c0 = channel.squarer.c0
    mean = np.array([[model_bench.printed(logs[model_bench.tone_name(f, 0.1)], "tone_mean") - c0] for f in TONE_FREQUENCIES])
    first = np.array([[model_bench.printed(logs[model_bench.tone_name(f, 0.1)], "tone_c1")
                       - 1j * model_bench.printed(logs[model_bench.tone_name(f, 0.1)], "tone_s1")] for f in TONE_FREQUENCIES])
    second = np.array([[model_bench.printed(logs[model_bench.tone_name(f, 0.1)], "tone_c2")
                        - 1j * model_bench.printed(logs[model_bench.tone_name(f, 0.1)], "tone_s2")] for f in TONE_FREQUENCIES])
    sq = channel.squarer
    return Squarer(c0=sq.c0, c1=sq.c1, c2=sq.c2, tone_frequencies=np.array(TONE_FREQUENCIES),
                   tone_amplitudes=np.array([0.1]), tone_mean=mean, tone_first=first, tone_second=second)


def settled_codes(codes):
    return [code for time, code in codes if time >= model_bench.SETTLED_S]


# code against input level

def level_rows(channel, corner):
    rows = []
    for range_name, full in (("wide", 0.1), ("narrow", 0.05)):
        for level in np.linspace(0, full, 21):
            for kind in ("sine", "dc"):
                if kind == "sine":
                    codes = settled_codes(channel.run(level, range_name=range_name))
                else:
                    codes = settled_codes(channel.run(0.0, range_name=range_name, dc=level))
                rows.append({"corner": corner, "range": range_name, "input": kind, "level_mv": round(level * 1000, 3),
                             "code_min": min(codes), "code_max": max(codes)})
    return rows


# code against input frequency

def frequency_rows(channel, squarer, corner):
    swept = Channel(squarer=squarer, filter=channel.filter, ramps=channel.ramps, offset=channel.offset)
    rows = []
    for frequency in RECORD_FREQUENCIES:
        codes = []
        for phase in np.arange(PHASES) * 2 * np.pi / PHASES:
            codes += settled_codes(swept.run(0.1, frequency=frequency, phase=phase))
        rows.append({"corner": corner, "frequency_hz": frequency, "code_min": min(codes), "code_max": max(codes),
                     "code_mean": round(float(np.mean(codes)), 2)})
    return rows


# mismatch of the offset terms

def sample_values(build, bench, figure):
    folder = Path(build) / bench / "spec" / bench
    values = []
    for log in sorted(folder.glob("tt_sample_*/run.log")):
        found = re.findall(rf"^{figure} = (\S+)", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"{log} prints {figure} {len(found)} times, not once")
        values.append(float(found[0]))
    if len(values) < 30:
        raise RecordError(f"{folder} holds {len(values)} samples of {figure}, not 30")
    return np.array(values)


def mismatch_rows(build, channel):
    """Codes over DRAWS draws of the squarer's output offset, the comparator's and the ramp ratio."""
    offset_pct = sample_values(build, "offset", "offset_pct")
    trip_mv = sample_values(build, "comparator_dc", "trip_err_mv")
    ratio = sample_values(build, "ramp_ratio", "current_ratio")
    terms = {
        "squarer_offset_v": offset_pct.std(ddof=1) / 100 * channel.squarer.full_scale,
        "comparator_offset_v": trip_mv.std(ddof=1) / 1000,
        "ramp_ratio": ratio.std(ddof=1),
    }

    # An offset only shifts the filter output or the trip, so each input is filtered once.
    records = {
        "code_idle": (channel.filtered(0.0, 1e6, model_bench.RECORD_S), "wide", _highest),
        "code_sine": (channel.filtered(0.1, 1e6, model_bench.RECORD_S), "wide", model_bench.worst),
        "code_sine_narrow": (channel.filtered(0.05, 1e6, model_bench.RECORD_S), "narrow", model_bench.worst),
    }
    rng = np.random.default_rng(SEED)
    rows = []
    for draw in range(DRAWS):
        squarer_offset = rng.normal(0, terms["squarer_offset_v"])
        comparator_offset = rng.normal(0, terms["comparator_offset_v"])
        ratio_error = rng.normal(0, terms["ramp_ratio"]) / 4
        narrow = channel.ramps["narrow"]
        ramps = {"wide": channel.ramps["wide"],
                 "narrow": Ramp(narrow.pedestal, narrow.slope / (1 + ratio_error), narrow.curvature / (1 + ratio_error),
                                narrow.delay)}
        drawn = Channel(squarer=channel.squarer, filter=channel.filter, ramps=ramps,
                        offset=channel.offset + comparator_offset)
        row = {"draw": draw, "squarer_offset_mv": round(squarer_offset * 1000, 4),
               "comparator_offset_mv": round(comparator_offset * 1000, 4), "ramp_ratio_error": round(ratio_error * 4, 5)}
        for name, ((t, level), range_name, pick) in records.items():
            row[name] = pick(drawn.convert(t, level + squarer_offset, range_name))
        rows.append(row)
    return rows, terms


def pair_mismatch_rows(build, channel):
    """I and Q over DRAWS draws: each channel its own squarer and comparator offsets, one ramp for both.

    The ramp-ratio draw is shared, since both codes come from the same ramp units. The squarers'
    gain mismatch (R_L and K) is not drawn, because no 30-sample bench gives it apart from the offsets.
    """
    offset_pct = sample_values(build, "offset", "offset_pct")
    trip_mv = sample_values(build, "comparator_dc", "trip_err_mv")
    squarer_sigma = offset_pct.std(ddof=1) / 100 * channel.squarer.full_scale
    comparator_sigma = trip_mv.std(ddof=1) / 1000

    stop = model_bench.RECORD_S
    same = channel.filtered(0.1, 1e6, stop)
    quadrature = channel.filtered(0.1, 1e6, stop, phase=np.pi / 2)
    rng = np.random.default_rng(SEED + 1)
    rows = []
    for draw in range(DRAWS):
        offsets = rng.normal(0, squarer_sigma, 2)
        trips = rng.normal(0, comparator_sigma, 2)
        i, q = (Channel(squarer=channel.squarer, filter=channel.filter, ramps=channel.ramps,
                        offset=channel.offset + trip) for trip in trips)
        (t, level), (_, shifted) = same, quadrature
        same_i = i.convert(t, level + offsets[0], "wide")
        same_q = q.convert(t, level + offsets[1], "wide")
        quad_q = q.convert(t, shifted + offsets[1], "wide")
        differences = [ci - cq for (time, ci), (_, cq) in zip(same_i, same_q) if time >= model_bench.SETTLED_S]
        sums = settled_codes(code_sum(same_i, quad_q))
        rows.append({"draw": draw,
                     "squarer_offset_i_mv": round(offsets[0] * 1000, 4), "squarer_offset_q_mv": round(offsets[1] * 1000, 4),
                     "comparator_offset_i_mv": round(trips[0] * 1000, 4), "comparator_offset_q_mv": round(trips[1] * 1000, 4),
                     "code_i": model_bench.worst(same_i), "code_q": model_bench.worst(same_q),
                     "difference": max(differences, key=abs),
                     "sum_min": min(sums), "sum_max": max(sums), "sum_spread": max(sums) - min(sums)})
    return rows


def _highest(codes):
    return max(settled_codes(codes))


# comparator noise

def noise_rows(channel, corner):
    """Code spread over NOISE_FRAMES frames with the comparator's noise drawn at each decision."""
    rng = np.random.default_rng(SEED)
    noisy = Channel(squarer=channel.squarer, filter=channel.filter, ramps=channel.ramps, offset=channel.offset,
                    noise=channel.noise, rng=rng)
    rows = []
    for range_name, level in (("wide", 0.0), ("wide", 0.05), ("wide", 0.0707), ("narrow", 0.0354)):
        t, filtered = noisy.filtered(0.0, 1e6, 13e-6, dc=level)
        codes = []
        for _ in range(NOISE_FRAMES // 2):
            codes += [code for _, code in noisy.convert(t, filtered, range_name)][1:3]
        rows.append({"corner": corner, "range": range_name, "dc_mv": level * 1000, "noise_uv": channel.noise * 1e6,
                     "code_mean": round(float(np.mean(codes)), 3), "code_sigma": round(float(np.std(codes)), 3),
                     "code_min": min(codes), "code_max": max(codes)})
    return rows


UNITS = (("_code_per_mv", "codes/mV"), ("_pct", "%"), ("_mv", "mV"), ("_khz", "kHz"), ("_hz", "Hz"), ("_ns", "ns"),
         ("_v_per_us", "V/us"), ("_offset_v", "V"))


def unit(figure):
    """The unit that a figure's name ends in; codes and ratios have none."""
    for suffix, name in UNITS:
        if figure.endswith(suffix):
            return name
    return ""


def write_csv(path, rows):
    if not rows:
        raise RecordError(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("build", help="folder of the model runs (model_blocks_CORNER, model) and the 30-sample runs (BENCH)")
    parser.add_argument("out", help="folder for the records")
    parser.add_argument("--run", required=True, help="name of the run, written beside every figure")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    levels, frequencies, noise, summary = [], [], [], []
    models = {}
    for corner in CORNERS:
        folder = model_folder(args.build, corner)
        channel, params = load_channel(folder)
        models[corner] = channel
        levels += level_rows(channel, corner)
        frequencies += frequency_rows(channel, frequency_squarer(folder, channel, corner), corner)
        noise += noise_rows(channel, corner)
        figures = params["figures"] | (comparison_figures(args.build) if corner == "tt" else {})
        for name, value in figures.items():
            summary.append({"figure": name, "corner": corner, "value": value, "unit": unit(name), "run": args.run})

    mismatch, terms = mismatch_rows(args.build, models["tt"])
    for name, value in terms.items():
        summary.append({"figure": f"mismatch_sigma_{name}", "corner": "tt", "value": value, "unit": unit(name),
                        "run": args.run})
    for column in ("code_idle", "code_sine", "code_sine_narrow"):
        values = np.array([row[column] for row in mismatch])
        for stat, value in (("mean", values.mean()), ("sigma", values.std(ddof=1)), ("min", values.min()),
                            ("max", values.max())):
            summary.append({"figure": f"mismatch_{column}_{stat}", "corner": "tt", "value": float(value), "unit": "",
                            "run": args.run})
    pair = pair_mismatch_rows(args.build, models["tt"])
    for column in ("difference", "sum_spread"):
        values = np.array([row[column] for row in pair])
        for stat, value in (("mean", values.mean()), ("sigma", values.std(ddof=1)), ("min", values.min()),
                            ("max", values.max())):
            summary.append({"figure": f"pair_mismatch_{column}_{stat}", "corner": "tt", "value": float(value),
                            "unit": "", "run": args.run})
    for row in noise:
        summary.append({"figure": f"noise_code_sigma_{row['range']}_{row['dc_mv']:g}mv", "corner": row["corner"],
                        "value": row["code_sigma"], "unit": "", "run": args.run})

    write_csv(out / "level.csv", levels)
    write_csv(out / "frequency.csv", frequencies)
    write_csv(out / "mismatch.csv", mismatch)
    write_csv(out / "pair_mismatch.csv", pair)
    write_csv(out / "noise.csv", noise)
    write_csv(out / "summary.csv", summary)
    print(f"records of the model in {out}: {len(levels)} levels, {len(frequencies)} frequencies, "
          f"{len(mismatch)} mismatch draws, {len(pair)} pair draws, {len(noise)} noise cases")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, model_bench.BenchError, OSError, ValueError, KeyError) as error:
        print(f"records: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
