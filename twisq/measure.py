"""Figures computed from simulated waveforms and sweeps."""

import numpy as np


class MeasureError(ValueError):
    """The data can't give the figure asked for."""


def _vector(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name} must be a list of at least {least} numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds values that are not finite")
    return array


def _sample_at(v, y, where, name):
    """y at the sample where v equals `where`, within a millionth of the sweep's span."""
    span = float(np.ptp(v))
    hits = np.flatnonzero(np.abs(v - where) <= 1e-6 * span)
    if hits.size == 0:
        raise MeasureError(f"the sweep has no point at {name} ({where:g})")
    return float(y[hits[0]])


def square_law_fit(v, y, v_full_scale=None):
    """Least-squares a*V^2 + b*V + c through (v, y).

    Returns (coefficients a, b, c), the residuals, and the full scale: y at v_full_scale (by
    default the largest V, which must be positive) less y at V = 0, both read from the samples.
    """
    v = _vector(v, "V", 4)
    y = _vector(y, "y", 4)
    if v.size != y.size:
        raise MeasureError(f"V has {v.size} points and y has {y.size}")
    if np.unique(v).size < 4:
        raise MeasureError("the sweep needs at least 4 distinct values of V")

    if v_full_scale is None:
        v_full_scale = float(v.max())
        if v_full_scale <= 0:
            raise MeasureError("the sweep has no positive V for the full scale")
    full_scale = _sample_at(v, y, v_full_scale, "full scale") - _sample_at(v, y, 0.0, "V = 0")
    if full_scale <= 0:
        raise MeasureError(f"the full-scale output is {full_scale:g}, not positive: check the sign of the output")

    basis = np.column_stack([v * v, v, np.ones_like(v)])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residuals = y - basis @ coefficients
    return coefficients, residuals, full_scale


def square_law_error(v, y, v_full_scale=None):
    """Worst deviation from the best-fit parabola, in % of full scale (see square_law_fit)."""
    _, residuals, full_scale = square_law_fit(v, y, v_full_scale)
    return float(np.max(np.abs(residuals)) / full_scale * 100)


def rising_edges(t, signal, threshold):
    """Indices i and fractions f where the signal rises through threshold between samples i and i+1."""
    t = _vector(t, "time", 2)
    signal = _vector(signal, "signal", 2)
    if t.size != signal.size:
        raise MeasureError(f"time has {t.size} points and the signal has {signal.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    index = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return index, fraction


def codes_at_valid(t, valid, bits, threshold):
    """Times of the rising edges of VALID and the codes read there, as two arrays.

    bits lists the waveforms of CODE0 (LSB) upwards. Each is sampled at the instant VALID crosses
    threshold. A bit within 10% of the threshold at that instant is switching, which raises.
    """
    t = _vector(t, "time", 2)
    index, fraction = rising_edges(t, valid, threshold)
    if not len(bits):
        raise MeasureError("no code bits given")
    times = t[index] + fraction * (t[index + 1] - t[index])
    codes = np.zeros(index.size, dtype=int)
    band = 0.1 * abs(threshold)

    for weight, bit in enumerate(bits):
        bit = _vector(bit, f"CODE{weight}", 2)
        if bit.size != t.size:
            raise MeasureError(f"CODE{weight} has {bit.size} points and time has {t.size}")
        level = bit[index] + fraction * (bit[index + 1] - bit[index])
        switching = np.flatnonzero(np.abs(level - threshold) < band)
        if switching.size:
            raise MeasureError(f"CODE{weight} is switching at the VALID edge at {times[switching[0]]:.6g} s")
        codes += (level > threshold).astype(int) << weight

    return times, codes


def furthest_from(values, target):
    """The value furthest from target; of equals, the first."""
    array = _vector(values, "values")
    return array[int(np.argmax(np.abs(array - target)))].item()


def steady_code(codes):
    """The one code that every frame reads; raises if any two frames differ."""
    array = _vector(codes, "codes")
    if np.ptp(array) != 0:
        raise MeasureError(f"the frames read {array.astype(int).tolist()}, not one code")
    return int(array[0])


def consecutive_frames(times, period, tolerance=0.05):
    """Raise unless every gap between the times is one period, within a share tolerance."""
    gaps = np.diff(_vector(times, "edge times"))
    wrong = np.flatnonzero(np.abs(gaps - period) > tolerance * period)
    if wrong.size:
        raise MeasureError(f"frames {wrong[0]} and {wrong[0] + 1} are {gaps[wrong[0]]:.4g} s apart, not {period:.4g} s")


def mean_square_error_pct(dc_codes, sine_codes):
    """How far the DC codes fall outside the sine's span of codes, in % of the DC code.

    The sine's codes spread with its phase against the frame, so a DC code anywhere inside
    [min, max] of the sine counts as no error. Of the DC codes, the one furthest out is taken.
    """
    dc = _vector(dc_codes, "DC codes")
    sine = _vector(sine_codes, "sine codes")
    if np.any(dc <= 0):
        raise MeasureError("a DC code is 0 or less, so the error has no scale")
    below = np.clip(sine.min() - dc, 0, None)
    above = np.clip(dc - sine.max(), 0, None)
    return float(np.max((below + above) / dc) * 100)
