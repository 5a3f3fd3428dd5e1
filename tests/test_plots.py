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


def quadrature_plot(runs, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "iq_quadrature.py"), "--run", "synthetic case",
                           "--runs", str(runs), "--out", str(out)], capture_output=True, text=True, timeout=120)


def pair_runs(folder, corners=("tt", "ss_cold", "ff_hot"), case="pair.raw"):
    from casefiles import CASES as RAW_CASES
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "iq.raw").write_bytes((RAW_CASES / case).read_bytes())
    return folder


def test_quadrature_plot_from_three_corners(tmp_path):
    done = quadrature_plot(pair_runs(tmp_path / "runs"), tmp_path / "plot.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "plot.png").read_bytes().startswith(b"\x89PNG")


@pytest.mark.parametrize("corners, case", [(("tt", "ss_cold"), "pair.raw"), (("tt", "ss_cold", "ff_hot"), "counter.raw")])
def test_no_quadrature_plot_without_every_corner_and_both_codes(tmp_path, corners, case):
    done = quadrature_plot(pair_runs(tmp_path / "runs", corners, case), tmp_path / "plot.png")
    assert done.returncode != 0 and done.stderr.startswith("error:")
    assert not (tmp_path / "plot.png").exists()
