"""Plot the channel code against input frequency from the model records.

python3 doc/plots/code_vs_frequency.py --run "NAME OF RUN" [--records doc/records/frequency.csv] [--out PNG]
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from recordfile import RecordError, read_records

COLUMNS = ["corner", "frequency_hz", "code_min", "code_max", "code_mean"]


def main():
    parser = argparse.ArgumentParser(description="Plot code against input frequency from the model records.")
    parser.add_argument("--run", required=True, help="name of the run that made the records")
    parser.add_argument("--records", default="doc/records/frequency.csv")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    options = parser.parse_args()

    try:
        rows = read_records(options.records, COLUMNS, ["frequency_hz", "code_min", "code_max", "code_mean"])
    except RecordError as error:
        sys.exit(f"error: {error}")
    if any(row["frequency_hz"] <= 0 for row in rows):
        sys.exit(f"error: {options.records}: a frequency that is not above zero")

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in dict.fromkeys(row["corner"] for row in rows):
        chosen = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["frequency_hz"])
        frequency = [row["frequency_hz"] for row in chosen]
        low = [row["code_min"] for row in chosen]
        high = [row["code_max"] for row in chosen]
        band = axis.fill_between(frequency, low, high, alpha=0.25, linewidth=0)
        axis.plot(frequency, low, color=band.get_facecolor()[0][:3], marker=".", label=corner)
        axis.plot(frequency, high, color=band.get_facecolor()[0][:3], marker=".")
        axis.plot(frequency, [row["code_mean"] for row in chosen], color=band.get_facecolor()[0][:3], linestyle="--")

    axis.set_xscale("log")
    axis.set_xlabel("input frequency (Hz)")
    axis.set_ylabel("code: least, mean (dashed), greatest")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(options.run, fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out, dpi=100)


if __name__ == "__main__":
    main()
