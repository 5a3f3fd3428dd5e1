import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"


def plot(name, records, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / f"{name}.py"), "--run", "synthetic case",
                           "--records", str(records), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name, records", [("code_vs_level", "synthetic_level.csv"),
                                           ("code_vs_frequency", "synthetic_frequency.csv")])
def test_plot_from_records(tmp_path, name, records):
    done = plot(name, CASES / records, tmp_path / "plot.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "plot.png").read_bytes().startswith(b"\x89PNG")


@pytest.mark.parametrize("name, records", [("code_vs_level", "absent.csv"), ("code_vs_frequency", "absent.csv"),
                                           ("code_vs_level", "garbled_level.csv"),
                                           ("code_vs_frequency", "synthetic_level.csv")])
def test_no_plot_without_records(tmp_path, name, records):
    done = plot(name, CASES / records, tmp_path / "plot.png")
    assert done.returncode != 0 and done.stderr.startswith("error:")
    assert not (tmp_path / "plot.png").exists()
