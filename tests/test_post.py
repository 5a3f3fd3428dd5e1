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


def test_iq(tmp_path):
    # frames after 6 us: I reads 58, 63, 66, 61 and Q 72, 66, 64, 69, so the sums are 130, 129, 130, 130
    shutil.copy(CASES / "pair.raw", tmp_path / "iq.raw")
    code, figures, _ = post("iq", tmp_path)
    assert code == 0
    assert figures == {"code_i": "58", "code_i_min": "58", "code_i_max": "66",
                       "code_q": "72", "code_q_min": "64", "code_q_max": "72", "sum_spread": "1"}


def test_iq_keeps_the_channels_apart(tmp_path):
    shutil.copy(CASES / "pair_swapped.raw", tmp_path / "iq.raw")
    code, figures, _ = post("iq", tmp_path)
    assert code == 0
    assert (figures["code_i"], figures["code_q"]) == ("72", "58")


def test_iq_reads_at_the_rising_edge_of_valid(tmp_path):
    # With VALID inverted, its rising edges come after the bits have changed to code ^ 0b1010101.
    shutil.copy(CASES / "pair_inverted_valid.raw", tmp_path / "iq.raw")
    code, figures, _ = post("iq", tmp_path)
    assert code == 0
    assert figures["code_i_min"] == str(min(c ^ 0b1010101 for c in (58, 63, 66, 61)))
    assert figures["code_q_max"] == str(max(c ^ 0b1010101 for c in (72, 66, 64, 69)))


def test_iq_dc_reads_the_difference(tmp_path):
    shutil.copy(CASES / "pair_steady.raw", tmp_path / "iq.raw")
    code, figures, _ = post("iq", tmp_path, arguments=["--dc"])
    assert code == 0
    assert figures == {"code_i": "3", "code_q": "5", "difference": "-2", "sum": "8"}


def test_iq_dc_fails_when_its_frames_differ(tmp_path):
    shutil.copy(CASES / "pair.raw", tmp_path / "iq.raw")
    code, figures, message = post("iq", tmp_path, arguments=["--dc"])
    assert code != 0 and not figures and "not one code" in message


@pytest.mark.parametrize("case", [None, "pair_truncated.raw", "garbled.raw", "counter.raw"])
def test_iq_fails_loudly(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "iq.raw")
    code, figures, message = post("iq", tmp_path)
    assert code != 0 and not figures and message.startswith("error:")
