from pathlib import Path

import numpy as np
import pytest

from twisq.measure import (MeasureError, codes_at_valid, consecutive_frames, furthest_from,
                           mean_square_error_pct, square_law_error, square_law_fit, steady_code)
from twisq.rawfile import read_raw
from tests.casefiles import CASES

SWEEP = np.linspace(-0.1, 0.1, 41)


# square law

def test_exact_square_has_no_error():
    assert square_law_error(SWEEP, 12.0 * SWEEP**2 + 0.05 * SWEEP + 0.004) < 1e-9


def test_known_residual_and_full_scale():
    # (-1, 3, -3, 1) is orthogonal to 1, V and V^2 at these points, so the fit is exactly V^2 and
    # the residual is that pattern: worst 3e, over FS = y(2) - y(0) = 4 - 2e.
    e = 0.1
    v = np.array([-1.0, 0.0, 1.0, 2.0])
    y = v**2 + e * np.array([-1.0, 3.0, -3.0, 1.0])
    assert square_law_error(v, y) == pytest.approx(300 * e / (4 - 2 * e), rel=1e-12)


def test_full_scale_is_read_at_the_end_and_at_zero():
    _, _, full_scale = square_law_fit(SWEEP, 12.0 * SWEEP**2 + 0.05 * SWEEP + 0.004)
    assert full_scale == pytest.approx(0.125, rel=1e-12)
    _, _, doubled = square_law_fit(SWEEP, 24.0 * SWEEP**2 + 0.1 * SWEEP + 0.008)
    assert doubled == pytest.approx(2 * full_scale, rel=1e-12)


def test_gain_differing_by_two_between_signs_is_caught():
    mixed = np.where(SWEEP < 0, 12.0, 24.0) * SWEEP**2
    assert square_law_error(SWEEP, mixed) > 5


def test_error_does_not_scale_with_gain():
    curve = 12.0 * SWEEP**2 + 3.0 * SWEEP**3
    assert square_law_error(SWEEP, 2 * curve) == pytest.approx(square_law_error(SWEEP, curve), rel=1e-9)
    assert square_law_error(SWEEP, curve) > 0.5


def test_chosen_full_scale_point():
    curve = 12.0 * SWEEP**2
    assert square_law_error(SWEEP, curve, 0.1) < 1e-9
    with pytest.raises(MeasureError):
        square_law_error(SWEEP[SWEEP <= 0.09 + 1e-12], curve[SWEEP <= 0.09 + 1e-12], 0.1)


def test_sweep_without_zero_raises():
    v = SWEEP[np.abs(SWEEP) > 1e-9]
    with pytest.raises(MeasureError):
        square_law_error(v, v**2)


def test_inverted_output_raises():
    with pytest.raises(MeasureError):
        square_law_error(SWEEP, -12.0 * SWEEP**2)


def test_bad_input_raises():
    with pytest.raises(MeasureError):
        square_law_error(SWEEP, SWEEP[:-1] ** 2)
    with pytest.raises(MeasureError):
        square_law_error(SWEEP, np.where(SWEEP > 0.05, np.nan, SWEEP**2))
    with pytest.raises(MeasureError):
        square_law_error([0.0, 0.1, 0.05], [0.0, 1.0, 0.25])


# codes at VALID

def counter():
    plot = read_raw(CASES / "counter.raw")
    return plot["time"], plot["valid"], [plot[f"code{bit}"] for bit in range(7)]


def test_codes_read_at_the_rising_edge():
    t, valid, bits = counter()
    times, codes = codes_at_valid(t, valid, bits, 0.9)
    assert codes.tolist() == [90, 12, 58, 63, 66, 61]
    np.testing.assert_allclose(times, 0.5e-6 + np.arange(6) * 136 / 32e6 + 0.1e-9, rtol=0, atol=1e-12)


def test_falling_edge_gives_other_codes():
    t, valid, bits = counter()
    _, rising = codes_at_valid(t, valid, bits, 0.9)
    _, falling = codes_at_valid(t, 1.8 - valid, bits, 0.9)
    assert falling.tolist() == [code ^ 0b1010101 for code in rising]
    assert all(falling != rising)


def test_bit_order():
    t, valid, bits = counter()
    _, reversed_order = codes_at_valid(t, valid, bits[::-1], 0.9)
    assert reversed_order.tolist() != [90, 12, 58, 63, 66, 61]


def test_switching_bit_raises():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    valid = np.array([0.0, 0.0, 1.8, 1.8])
    moving = np.array([0.0, 0.0, 1.8, 1.8])
    steady = np.zeros(4)
    with pytest.raises(MeasureError):
        codes_at_valid(t, valid, [steady, moving], 0.9)


def test_no_edge_gives_no_code():
    t = np.linspace(0, 1, 5)
    times, codes = codes_at_valid(t, np.full(5, 1.8), [np.zeros(5)] * 7, 0.9)
    assert times.size == 0 and codes.size == 0


# worst of

def test_furthest_from_either_order():
    assert furthest_from([52, 80], 65) == 80
    assert furthest_from([80, 52], 65) == 80
    assert furthest_from([40, 70], 65) == 40
    assert furthest_from([70, 40], 65) == 40
    assert furthest_from([64, 66, 58, 63], 65) == 58
    assert furthest_from([58, 63, 64, 66], 65) == 58


def test_furthest_from_tie_takes_the_first():
    assert furthest_from([60, 70], 65) == 60
    assert furthest_from([70, 60], 65) == 70


def test_furthest_from_nothing_raises():
    with pytest.raises(MeasureError):
        furthest_from([], 65)
    with pytest.raises(MeasureError):
        furthest_from([60, float("nan")], 65)


def test_consecutive_frames():
    period = 136 / 32e6
    consecutive_frames(6e-6 + np.arange(4) * period, period)
    with pytest.raises(MeasureError):
        consecutive_frames(6e-6 + np.array([0, 1, 3, 4]) * period, period)


# DC against sine of the same mean square

def test_dc_inside_the_sine_span_has_no_error():
    assert mean_square_error_pct([90, 91], [88, 92, 90, 89]) == 0


def test_dc_above_the_span():
    # 100 is 8 codes over the sine's highest code of 92
    assert mean_square_error_pct([100], [88, 92]) == pytest.approx(8.0)


def test_dc_below_the_span_takes_the_worst_frame():
    # 80 is 8 under 88 (10 %), 86 only 2 under (2.3 %), in either order
    assert mean_square_error_pct([86, 80], [88, 92]) == pytest.approx(10.0)
    assert mean_square_error_pct([80, 86], [92, 88]) == pytest.approx(10.0)


def test_dc_code_of_zero_raises():
    with pytest.raises(MeasureError):
        mean_square_error_pct([0, 0], [60, 64])


def test_no_codes_raise():
    with pytest.raises(MeasureError):
        mean_square_error_pct([], [60])


def test_steady_code_returns_the_one_code():
    assert steady_code([4, 4]) == 4


@pytest.mark.parametrize("codes", [[4, 5], [5, 4], [4, 4, 3]])
def test_steady_code_refuses_frames_that_differ(codes):
    with pytest.raises(MeasureError):
        steady_code(codes)


def test_steady_code_refuses_no_frames():
    with pytest.raises(MeasureError):
        steady_code([])
