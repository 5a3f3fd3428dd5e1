import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tests.casefiles import CASES

ROOT = Path(__file__).resolve().parent.parent


def post(name, folder, vdd="1.8", arguments=()):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    done = subprocess.run([sys.executable, "-m", f"twisq.post.{name}", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, figures, done.stderr


def test_sqlaw(tmp_path):
    shutil.copy(CASES / "sweep_binary.raw", tmp_path / "sqlaw.raw")
    code, figures, _ = post("sqlaw", tmp_path)
    assert code == 0
    assert float(figures["error_pct"]) == pytest.approx(0, abs=1e-4)
    assert float(figures["fs_mv"]) == pytest.approx(125.0, abs=1e-4)


@pytest.mark.parametrize("case", [None, "ngspice_dc_binary.raw", "truncated.raw"])
def test_sqlaw_fails_loudly(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "sqlaw.raw")
    code, figures, message = post("sqlaw", tmp_path)
    assert code != 0 and not figures and message.startswith("error:")


def test_channel(tmp_path):
    shutil.copy(CASES / "counter.raw", tmp_path / "channel.raw")
    code, figures, _ = post("channel", tmp_path)
    assert code == 0
    assert figures == {"code": "58", "code_min": "58", "code_max": "66"}


def test_channel_dc_reads_its_steady_code(tmp_path):
    shutil.copy(CASES / "counter_steady.raw", tmp_path / "channel.raw")
    code, figures, _ = post("channel", tmp_path, arguments=["--dc"])
    assert code == 0
    assert figures == {"code": "3", "code_min": "3", "code_max": "3"}


def test_channel_dc_fails_when_its_frames_differ(tmp_path):
    # frames after 6 us read 58 and 63 (then 66 and 61)
    shutil.copy(CASES / "counter.raw", tmp_path / "channel.raw")
    code, figures, message = post("channel", tmp_path, arguments=["--dc"])
    assert code != 0 and not figures and "not one code" in message


def test_channel_dc_needs_two_frames(tmp_path):
    shutil.copy(CASES / "counter_one_frame.raw", tmp_path / "channel.raw")
    code, figures, message = post("channel", tmp_path, arguments=["--dc"])
    assert code != 0 and not figures and "2 are needed" in message


def test_channel_refuses_an_unknown_argument(tmp_path):
    shutil.copy(CASES / "counter.raw", tmp_path / "channel.raw")
    code, figures, _ = post("channel", tmp_path, arguments=["0"])
    assert code != 0 and not figures


def test_channel_needs_four_frames(tmp_path):
    shutil.copy(CASES / "counter_short.raw", tmp_path / "channel.raw")
    code, figures, message = post("channel", tmp_path)
    assert code != 0 and not figures and "frames" in message


def test_channel_needs_the_supply(tmp_path):
    shutil.copy(CASES / "counter.raw", tmp_path / "channel.raw")
    code, figures, _ = post("channel", tmp_path, vdd="")
    assert code != 0 and not figures
