"""Plot the channel code against input level from the model records.

python3 doc/plots/code_vs_level.py --run "NAME OF RUN" [--records doc/records/level.csv] [--out PNG]
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from recordfile import RecordError, read_records

COLUMNS = ["corner", "range", "input", "level_mv", "code_min", "code_max"]
FULL_SCALE_MV = {"wide": 100.0, "narrow": 50.0}
INPUTS = {"dc": "DC", "sine": "sine"}


def ideal_code(level_mv, range_name, input_name):
    """Square law through code 127 at full-scale DC. A sine's level is its peak, so it reads half."""
    code = 127 * (level_mv / FULL_SCALE_MV[range_name]) ** 2
    if input_name == "sine":
        code = code / 2
    return np.minimum(code, 127)


def main():
    parser = argparse.ArgumentParser(description="Plot code against input level from the model records.")
    parser.add_argument("--run", required=True, help="name of the run that made the records")
    parser.add_argument("--records", default="doc/records/level.csv")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    options = parser.parse_args()

    try:
        rows = read_records(options.records, COLUMNS, ["level_mv", "code_min", "code_max"],
                            {"range": list(FULL_SCALE_MV), "input": list(INPUTS)})
    except RecordError as error:
        sys.exit(f"error: {error}")

    corners = list(dict.fromkeys(row["corner"] for row in rows))
    colours = dict(zip(corners, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 4.0), sharey=True)

    for axis, range_name in zip(axes, FULL_SCALE_MV):
        for input_name, style in zip(INPUTS, ["--", "-"]):
            levels = np.linspace(0, FULL_SCALE_MV[range_name] * 1.2, 61)
            axis.plot(levels, ideal_code(levels, range_name, input_name), ":", color="grey", linewidth=1)
            for corner in corners:
                chosen = sorted((row for row in rows if row["corner"] == corner and row["range"] == range_name
                                 and row["input"] == input_name), key=lambda row: row["level_mv"])
                if not chosen:
                    continue
                level = [row["level_mv"] for row in chosen]
                low = [row["code_min"] for row in chosen]
                high = [row["code_max"] for row in chosen]
                axis.fill_between(level, low, high, color=colours[corner], alpha=0.25, linewidth=0)
                axis.plot(level, np.add(low, high) / 2, style, color=colours[corner], marker=".",
                          label=f"{corner}, {INPUTS[input_name]}")
        axis.set_title(f"{range_name} range", fontsize=9)
        axis.set_xlabel("level (mV, DC or sine peak)")
        axis.grid(True, alpha=0.3)

    axes[0].set_ylabel("code (band: least to greatest frame)")
    axes[0].set_ylim(0, 135)
    axes[1].legend(fontsize=7)
    figure.suptitle(f"{options.run}; dotted: ideal square law", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out, dpi=100)


if __name__ == "__main__":
    main()
