"""Plot the squarer's DC transfer and its parabola residual from the sqlaw runs of a sign-off.

Run after `signoff run signoff/twisq.toml` (or `make sqlaw CORNER=...` for each corner, with
RUNS pointing at that folder): PYTHONPATH=. python3 doc/plots/sqlaw_transfer.py [RUNS]
It writes doc/plots/sqlaw_transfer.png next to this file.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from twisq.measure import square_law_fit
from twisq.rawfile import read_raw

CORNERS = ["tt", "ss_cold", "ff_hot"]


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/twisq/spec/sqlaw")
    figure, (transfer, residual) = plt.subplots(1, 2, figsize=(8, 3.2))

    for corner in CORNERS:
        plot = read_raw(runs / corner / "sqlaw.raw")
        v = plot["v-sweep"]
        y = plot["vod"]
        (a, b, c), residuals, full_scale = square_law_fit(v, y)
        transfer.plot(v * 1e3, (y - c) * 1e3, label=corner)
        residual.plot(v * 1e3, residuals / full_scale * 100, label=corner)

    transfer.set_xlabel("input V (mV, both inputs)")
    transfer.set_ylabel("OUTP - OUTN less offset (mV)")
    transfer.grid(True, alpha=0.3)
    transfer.legend()
    residual.set_xlabel("input V (mV)")
    residual.set_ylabel("residual from parabola (% FS)")
    residual.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"), dpi=90)


if __name__ == "__main__":
    main()
