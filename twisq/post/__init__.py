"""Post scripts of the benches. Each reads the raw file of its run and prints its figures."""

import os
import sys
from pathlib import Path


def run_folder():
    """The run's folder: $SIGNOFF_DIR where the sign-off tool sets it, else the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def corner_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise RuntimeError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    try:
        return float(text)
    except ValueError:
        raise RuntimeError(f"SIGNOFF_VDD is {text!r}, not a number") from None


def main(figures):
    """Print what figures() returns as 'name = number'; any error exits non-zero with a message."""
    try:
        values = figures()
    except Exception as error:  # every failure must reach the tool as a failed run
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value}")
