from pathlib import Path

import numpy as np
import pytest

from twisq.rawfile import MissingVector, RawFileError, read_raw
from tests.casefiles import CASES


SWEEP_V = np.linspace(-0.1, 0.1, 41)
SWEEP_VOD = 12.0 * SWEEP_V**2 + 0.05 * SWEEP_V + 0.004


@pytest.mark.parametrize("name", ["sweep_binary.raw", "sweep_ascii.raw"])
def test_sweep_reads_back(name):
    plot = read_raw(CASES / name)
    assert plot.scale == "v-sweep"
    assert plot.plotname == "DC transfer characteristic"
    np.testing.assert_allclose(plot[plot.scale], SWEEP_V, rtol=0, atol=1e-15)
    np.testing.assert_allclose(plot["vod"], SWEEP_VOD, rtol=0, atol=1e-15)


@pytest.mark.parametrize("name", ["ac_complex_binary.raw", "ac_complex_ascii.raw"])
def test_complex_ac(name):
    plot = read_raw(CASES / name)
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    np.testing.assert_allclose(plot["frequency"], frequency)
    np.testing.assert_allclose(plot["out"], 1 / (1 + 1j * frequency / 1e5), rtol=1e-12)
    assert plot["v(out)"] is plot["out"]


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_dc(kind):
    plot = read_raw(CASES / f"ngspice_dc_{kind}.raw")
    np.testing.assert_allclose(plot["v-sweep"], [-1, -0.5, 0, 0.5, 1])
    np.testing.assert_allclose(plot["out"], 0.75 * plot["v-sweep"], rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_ac(kind):
    plot = read_raw(CASES / f"ngspice_ac_{kind}.raw")
    frequency = plot["frequency"]
    expected = 0.75 / (1 + 2j * np.pi * frequency * 750 * 1e-9)
    assert frequency.dtype == float and frequency.size == 7
    np.testing.assert_allclose(plot["out"], expected, rtol=1e-6)


def test_names_are_lower_case():
    plot = read_raw(CASES / "counter.raw")
    assert "VALID" in plot and "v(Code3)" in plot
    assert all(name == name.lower() for name in plot)


def test_missing_vector_raises():
    plot = read_raw(CASES / "sweep_binary.raw")
    with pytest.raises(MissingVector):
        plot["vout"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "none.raw")


def test_empty_file_raises(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("name", ["truncated.raw", "garbled.raw", "unknown_header.raw", "few_values.raw"])
def test_damaged_file_raises(name):
    with pytest.raises(RawFileError):
        read_raw(CASES / name)


def test_text_that_is_no_raw_file_raises(tmp_path):
    (tmp_path / "log.raw").write_text("Circuit: * run at tt\nDoing analysis at TEMP = 27\n")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "log.raw")


def test_not_a_number_raises(tmp_path):
    good = (CASES / "sweep_ascii.raw").read_text()
    text = good.replace("-1.000000000000000e-01", "-1.0000q0e-01", 1)
    assert text != good
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "bad.raw")
