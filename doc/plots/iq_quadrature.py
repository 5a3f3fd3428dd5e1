"""Plot both codes of the I/Q pair and their sum over the frames of the quadrature bench.

python3 doc/plots/iq_quadrature.py --run "NAME OF RUN" --runs RUNS [--out PNG]
RUNS holds one folder a corner (tt, ss_cold, ff_hot) with the iq_quad bench's iq.raw, for example
build/signoff/twisq/spec/iq_quad.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from twisq.measure import MeasureError, codes_at_valid  # noqa: E402
from twisq.rawfile import RawFileError, read_raw  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
SETTLED_S = 6e-6


def frames(raw, vdd):
    """VALID times and I's and Q's codes of every frame of one run."""
    plot = read_raw(raw)
    codes = {}
    for channel in ("i", "q"):
        bits = [plot[f"code_{channel}{bit}"] for bit in range(7)]
        times, codes[channel] = codes_at_valid(plot["time"], plot["valid"], bits, 0.5 * vdd)
    if np.count_nonzero(times >= SETTLED_S) < 4:
        raise MeasureError(f"{raw} holds fewer than four frames after {SETTLED_S * 1e6:g} us")
    return times, codes["i"], codes["q"]


def main():
    parser = argparse.ArgumentParser(description="Plot both codes of the I/Q pair and their sum.")
    parser.add_argument("--run", required=True, help="name of the run that made the raw files")
    parser.add_argument("--runs", required=True, help="folder with one iq_quad run folder a corner")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    options = parser.parse_args()

    try:
        runs = {corner: frames(Path(options.runs) / corner / "iq.raw", vdd) for corner, vdd in CORNERS.items()}
    except (MeasureError, RawFileError, OSError, KeyError, ValueError) as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

    figure, axes = plt.subplots(1, len(runs), figsize=(9, 3.0), sharey=True)
    for axis, (corner, (times, code_i, code_q)) in zip(axes, runs.items()):
        counted = times >= SETTLED_S
        t = times * 1e6
        axis.plot(t[counted], code_i[counted], "o-", label="CODE_I")
        axis.plot(t[counted], code_q[counted], "s-", label="CODE_Q")
        axis.plot(t[counted], (code_i + code_q)[counted], "^-", label="CODE_I + CODE_Q")
        axis.set_title(corner)
        axis.set_xlabel("VALID (us)")
        axis.set_ylim(0, 160)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Quadrature 1 MHz sines of 100 mV peak, wide range ({options.run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out, dpi=80)


if __name__ == "__main__":
    main()
