"""Behavioural model of the twisq channel, with its parameters from block simulations."""

from dataclasses import dataclass, field

import numpy as np
from scipy import signal

CLOCK_S = 31.25e-9
FIRST_EDGE_S = 10.1e-9
RESET_CLOCKS = 8
FRAME_CLOCKS = 136
RAMP_CLOCKS = 128
FULL_CODE = 127

# RST_N rises at 100 ns: two clocks of reset synchroniser, then position 0 to 8
FIRST_RELEASE_EDGE = 12

# the idle check reads CMP as sampled two clocks before the release
IDLE_EDGE_BEFORE_RELEASE = 2

# VALID rises 131 clocks after the release edge
VALID_AFTER_RELEASE = RAMP_CLOCKS + 3


def edge_time(index):
    """Mid-swing time of the bench clock's rising edge number index (0 at 10.1 ns)."""
    return FIRST_EDGE_S + np.asarray(index) * CLOCK_S


def _interp_complex(frequency, grid, values):
    log_f = np.log10(np.clip(frequency, grid[0], grid[-1]))
    log_grid = np.log10(grid)
    return np.interp(log_f, log_grid, values.real) + 1j * np.interp(log_f, log_grid, values.imag)


@dataclass
class Squarer:
    """Front end from the differential input (source of 1 kOhm) to the squarer output OUTP-OUTN.

    DC: out = c0 + c1 v + c2 v^2. For a sine of amplitude A at frequency f, the output is its mean
    and two tones, out = c0 + M + Re(T1 e^jwt) + Re(T2 e^2jwt), taken from transients of the front end
    on a grid of frequencies and amplitudes. M / A^2, T1 / A and T2 / A^2 are interpolated in A and
    in log f. Below the lowest tone frequency the front end is taken as static (the parabola).
    """

    c0: float
    c1: float
    c2: float
    tone_frequencies: np.ndarray
    tone_amplitudes: np.ndarray
    tone_mean: np.ndarray
    tone_first: np.ndarray
    tone_second: np.ndarray

    def dc(self, v):
        v = np.asarray(v, dtype=float)
        return self.c0 + self.c1 * v + self.c2 * v * v

    @property
    def full_scale(self):
        return float(self.dc(0.1) - self.dc(0.0))

    def tones(self, amplitude, frequency):
        """(M, T1, T2) of the output for a sine of this amplitude and frequency."""
        a = self.tone_amplitudes
        mean = self.tone_mean / (self.c2 * a**2 / 2)
        first = self.tone_first / a
        second = self.tone_second / (self.c2 * a**2 / 2)
        values = []
        for table in (mean, first, second):
            by_amplitude = np.array([_interp_amplitude(amplitude, a, row) for row in table])
            if by_amplitude.size == 1:
                values.append(by_amplitude[0])
            else:
                values.append(_interp_complex(frequency, self.tone_frequencies, by_amplitude))
        scale = self.c2 * amplitude**2 / 2
        return values[0].real * scale, values[1] * amplitude, values[2] * scale

    def mean_square_gain(self, amplitude, frequency):
        """Mean output for a sine over that for the DC level of the same mean square."""
        mean, _, _ = self.tones(amplitude, frequency)
        return float(mean / (self.dc(amplitude / np.sqrt(2)) - self.c0))

    def output(self, t, amplitude, frequency, phase=0.0):
        """Squarer output for v = amplitude sin(2 pi f t + phase), in the steady state."""
        t = np.asarray(t, dtype=float)
        if amplitude == 0:
            return self.dc(0.0) * np.ones_like(t)
        if frequency < self.tone_frequencies[0]:
            return self.dc(amplitude * np.sin(2 * np.pi * frequency * t + phase))
        mean, first, second = self.tones(amplitude, frequency)
        rotation = np.exp(1j * (2 * np.pi * frequency * t + phase))
        return self.c0 + mean + np.real(first * rotation) + np.real(second * rotation * rotation)


def _interp_amplitude(amplitude, grid, row):
    row = np.asarray(row, dtype=complex)
    return np.interp(amplitude, grid, row.real) + 1j * np.interp(amplitude, grid, row.imag)


@dataclass
class Filter:
    """Two RC sections: H(s) = 1 / (1 + a s + b s^2), with real poles."""

    a: float
    b: float

    @property
    def poles_hz(self):
        roots = np.roots([self.b, self.a, 1.0])
        return np.sort(np.abs(roots.real)) / (2 * np.pi)

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 1 / (1 + self.a * s + self.b * s * s)

    def apply(self, t, u):
        """Output for the input u(t), starting in the steady state of u[0]."""
        system = signal.StateSpace(*signal.tf2ss([1.0], [self.b, self.a, 1.0]))
        start = -np.linalg.solve(system.A, system.B[:, 0] * u[0])
        _, y, _ = signal.lsim(system, u, t, X0=start)
        return y


@dataclass
class Ramp:
    """RAMP - VREF from the release edge: pedestal + slope tau + curvature tau^2.

    delay is the comparator's decision delay at this slope, from the crossing (with the offset) to
    the inverted CMP at half supply.
    """

    pedestal: float
    slope: float
    curvature: float
    delay: float

    def level(self, tau):
        tau = np.asarray(tau, dtype=float)
        return self.pedestal + self.slope * tau + self.curvature * tau * tau

    @property
    def nonlinearity_pct(self):
        """Worst departure from the straight line through both ends, % of the span over 128 clocks."""
        tau = np.linspace(0, RAMP_CLOCKS * CLOCK_S, 257)
        level = self.level(tau)
        line = level[0] + (level[-1] - level[0]) * tau / tau[-1]
        return float(np.max(np.abs(level - line)) / (level[-1] - level[0]) * 100)


@dataclass
class Channel:
    squarer: Squarer
    filter: Filter
    ramps: dict
    offset: float
    noise: float = 0.0
    step: float = 0.5e-9
    rng: np.random.Generator = field(default=None, repr=False)

    def filtered(self, amplitude, frequency, stop, dc=0.0, phase=0.0):
        """Filter output for a DC level or a sine (not both), from the operating point at zero input."""
        t = np.arange(0.0, stop, self.step)
        if dc:
            u = self.squarer.dc(dc) * np.ones_like(t)
            return t, self.filter.apply(t, u)
        u = self.squarer.output(t, amplitude, frequency, phase)
        u[0] = self.squarer.dc(0.0)
        return t, self.filter.apply(t, u)

    def lsb(self, range_name="wide"):
        """Filter output per code, V."""
        return self.ramps[range_name].slope * CLOCK_S

    def convert(self, t, level, range_name="wide", frames=None):
        """Codes of the frames that end within the record, as (VALID time, code) pairs."""
        ramp = self.ramps[range_name]
        codes = []
        frame = 0
        while True:
            release = FIRST_RELEASE_EDGE + frame * FRAME_CLOCKS
            valid = float(edge_time(release + VALID_AFTER_RELEASE))
            if valid > t[-1] or (frames is not None and frame >= frames):
                break
            codes.append((valid, self._frame_code(t, level, ramp, release)))
            frame += 1
        return codes

    def _decision_offset(self):
        if self.noise > 0 and self.rng is not None:
            return self.offset + self.rng.normal(0.0, self.noise)
        return self.offset

    def _frame_code(self, t, level, ramp, release):
        start = float(edge_time(release))

        # idle check: CMP already high two clocks before the release, with the ramp at VREF
        idle = float(edge_time(release - IDLE_EDGE_BEFORE_RELEASE))
        if np.interp(idle - ramp.delay, t, level) + self._decision_offset() < 0:
            return 0

        inside = (t >= start) & (t <= start + (RAMP_CLOCKS + 1) * CLOCK_S)
        tau = t[inside] - start
        margin = ramp.level(tau) - level[inside] - self._decision_offset()
        above = np.flatnonzero(margin >= 0)
        if above.size == 0:
            return FULL_CODE
        i = above[0]
        if i == 0:
            crossing = tau[0]
        else:
            crossing = tau[i - 1] + (tau[i] - tau[i - 1]) * (-margin[i - 1]) / (margin[i] - margin[i - 1])

        # the first sampling edge after the inverted CMP rises gives code = clocks - 1
        clocks = int(np.ceil((crossing + ramp.delay) / CLOCK_S - 1e-9))
        return int(min(max(clocks - 1, 0), FULL_CODE))

    def run(self, amplitude, frequency=1e6, range_name="wide", stop=21.7e-6, dc=0.0, phase=0.0):
        """(VALID time, code) of each frame, for a sine or a DC level that starts at t = 0."""
        t, level = self.filtered(amplitude, frequency, stop, dc, phase)
        return self.convert(t, level, range_name)

    def dc_code_real(self, v, range_name="wide"):
        """Unclamped code for a DC input, as a real number (the linear part of the ramp)."""
        ramp = self.ramps[range_name]
        level = self.squarer.dc(v) + self.offset
        tau = _solve_ramp(ramp, level)
        return (tau + ramp.delay) / CLOCK_S - 1


def _solve_ramp(ramp, level):
    """Time from the release at which the ramp reaches level."""
    if abs(ramp.curvature) < 1e-30:
        return (level - ramp.pedestal) / ramp.slope
    roots = np.roots([ramp.curvature, ramp.slope, ramp.pedestal - level])
    real = roots[np.isreal(roots)].real
    real = real[real >= -1e-6]
    if real.size == 0:
        return (level - ramp.pedestal) / ramp.slope
    return float(real.min())


def fit_filter(frequency, response):
    """a and b of 1 / (1 + a s + b s^2) by least squares on 1/H (complex)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    inverse = 1 / np.asarray(response) - 1
    basis = np.column_stack([s, s * s])
    rows = np.vstack([basis.real, basis.imag])
    target = np.concatenate([inverse.real, inverse.imag])
    (a, b), *_ = np.linalg.lstsq(rows, target, rcond=None)
    return Filter(a=float(a), b=float(b))


def fit_ramp(tau, level, delay=0.0):
    """Pedestal, slope and curvature of RAMP - VREF over tau (s from the release edge)."""
    curvature, slope, pedestal = np.polyfit(tau, level, 2)
    return Ramp(pedestal=float(pedestal), slope=float(slope), curvature=float(curvature), delay=float(delay))


@dataclass
class Pair:
    """I and Q channels converted on one ramp: the same frames, each with its own front end and comparator.

    Both channels must hold the same ramps, since the ramp and the control are shared.
    """

    i: Channel
    q: Channel

    def __post_init__(self):
        if self.i.ramps is not self.q.ramps:
            raise ValueError("the I and Q channels of a pair must share one ramp")

    @classmethod
    def matched(cls, channel):
        """Two copies of one channel on its ramp, as the pair reads with no mismatch."""
        twin = Channel(squarer=channel.squarer, filter=channel.filter, ramps=channel.ramps, offset=channel.offset,
                       noise=channel.noise, step=channel.step, rng=channel.rng)
        return cls(i=channel, q=twin)

    def run(self, amplitude, frequency=1e6, range_name="wide", stop=21.7e-6, phase=0.0, quadrature=True):
        """(VALID time, code) of each frame of I and of Q, for I = A sin(wt + phase) and Q a quarter period ahead.

        With quadrature off both channels take the same sine.
        """
        q_phase = phase + (np.pi / 2 if quadrature else 0.0)
        return (self.i.run(amplitude, frequency, range_name, stop, phase=phase),
                self.q.run(amplitude, frequency, range_name, stop, phase=q_phase))


def code_sum(codes_i, codes_q):
    """CODE_I + CODE_Q a frame, the two lists matched by their VALID times."""
    if [round(t * 1e9) for t, _ in codes_i] != [round(t * 1e9) for t, _ in codes_q]:
        raise ValueError("the I and Q frames do not end together")
    return [(t, ci + cq) for (t, ci), (_, cq) in zip(codes_i, codes_q)]
