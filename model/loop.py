"""Sampled loop"""
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

ALPHA = 5 / 32
RHO = 1 / 256
GAIN_ONE = 16
GAIN_MAX = 0xFFFF
FINE_MAX = 511
PERIOD_AVERAGE = 1024
NT = 80
DITHER_AMPLITUDE = 0.25
DITHER_SEED = 0xACE1
LOCK_STEPS = 2
DROP_STEPS = 8
LOCK_COUNT = 32
DROP_COUNT = 4
FIT_RESIDUAL = 0.15


class LoopError(ValueError):
    pass


# Linear model

def ckr_delay(n):
    """Share of a reference cycle by which CKR follows FREF at lock, 1.5 CKV periods."""
    return 1.5 / n


def open_loop(freq, n, gain=1.0, ref_hz=250e6, alpha=ALPHA, rho=RHO, delay=None):
    """Open-loop gain from PHE to the DCO's sampled phase.

    gain is the total loop gain after normalisation, 1 when NORM_GAIN * KDCO equals
    fREF and the TDC reads its period exactly. A code from sample k holds from CKR
    after sample k + 1, so the phase step into sample k + 2 carries it for 1 - delay
    of the cycle and the code before it for the rest.
    """
    delay = ckr_delay(n) if delay is None else delay
    z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) / ref_hz)
    inverse = 1 / z
    controller = alpha + rho / (1 - inverse)
    dco = gain * (delay * inverse ** 3 + (1 - delay) * inverse ** 2) / (1 - inverse)
    return controller * dco


def closed_loop(freq, n, **options):
    """Transfer from reference phase to output phase."""
    loop = open_loop(freq, n, **options)
    return loop / (1 + loop)


def bandwidth(n, ref_hz=250e6, **options):
    """The -3 dB frequency of the closed loop, above any peaking."""
    grid = np.geomspace(1e4, ref_hz / 2, 4000)
    magnitude = np.abs(closed_loop(grid, n, ref_hz=ref_hz, **options)) ** 2 - 0.5
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size == 0:
        raise LoopError("the closed loop never falls 3 dB below its dc gain")
    k = below[0]
    return float(optimize.brentq(lambda f: abs(closed_loop(f, n, ref_hz=ref_hz, **options)) ** 2 - 0.5,
                                 grid[k], grid[k + 1], xtol=1e-3))


def margin(n, ref_hz=250e6, **options):
    """Crossover frequency and phase margin in degrees of the open loop."""
    grid = np.geomspace(1e4, ref_hz / 2, 4000)
    magnitude = np.log(np.abs(open_loop(grid, n, ref_hz=ref_hz, **options)))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise LoopError("the open loop never crosses unity gain")
    k = falls[0]
    crossover = optimize.brentq(lambda f: np.log(abs(open_loop(f, n, ref_hz=ref_hz, **options))),
                                grid[k], grid[k + 1], xtol=1e-3)
    phase = math.degrees(np.angle(open_loop(crossover, n, ref_hz=ref_hz, **options)))
    if phase > 0:
        phase -= 360
    return float(crossover), float(180 + phase)


def peaking_db(n, ref_hz=250e6, **options):
    grid = np.geomspace(1e4, ref_hz / 2, 4000)
    return float(20 * np.log10(np.max(np.abs(closed_loop(grid, n, ref_hz=ref_hz, **options)))))


def step_response(n, gain, cycles, alpha=ALPHA, rho=RHO, delay=None):
    """Output phase after a unit phase step of the DCO at sample 0, in the loop of open_loop."""
    delay = ckr_delay(n) if delay is None else delay
    control = np.zeros(cycles)
    output = np.zeros(cycles)
    correction, integral = 0.0, 0.0
    for k in range(cycles):
        if k >= 2:
            correction += (1 - delay) * control[k - 2] + (delay * control[k - 3] if k >= 3 else 0.0)
        output[k] = 1.0 + correction
        integral -= rho * gain * output[k]
        control[k] = integral - alpha * gain * output[k]
    return output


def fit_gain(responses, n, alpha=ALPHA, rho=RHO, delay=None, bounds=(0.2, 5.0)):
    """Total loop gain that best fits measured responses to DCO phase steps.

    Each response is the output phase from the sample that first carries the step,
    divided by the step, so it starts near 1 and decays to 0. The responses are fitted
    together by least squares against step_response.
    """
    rows = [np.asarray(item, dtype=float) for item in responses]
    if not rows or any(row.ndim != 1 or row.size < 8 or not np.all(np.isfinite(row)) for row in rows):
        raise LoopError("each step response needs at least 8 finite samples")
    length = max(row.size for row in rows)

    def misfit(gain):
        model = step_response(n, gain, length, alpha, rho, delay)
        return sum(float(np.sum((row - model[:row.size]) ** 2)) for row in rows)

    found = optimize.minimize_scalar(misfit, bounds=bounds, method="bounded", options={"xatol": 1e-5})
    if not found.success or min(abs(found.x - bounds[0]), abs(found.x - bounds[1])) < 1e-3:
        raise LoopError(f"no loop gain inside {bounds} fits the step responses")
    residual = math.sqrt(found.fun / sum(row.size for row in rows))
    if residual > FIT_RESIDUAL:
        raise LoopError(f"the step responses leave {residual:.3f} of the step rms about the best fit")
    return float(found.x)


def nearest_bound(values, low, high):
    """The one value whose distance to the nearer bound is least, with the lowest and highest.

    Returns (figure, lowest, highest). A value already outside a bound has a negative
    distance, so it is picked.
    """
    array = np.asarray(list(values), dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise LoopError("no finite values to pick from")
    lowest, highest = float(array.min()), float(array.max())
    figure = lowest if lowest - low <= high - highest else highest
    return figure, lowest, highest


def worst_low(values):
    array = np.asarray(list(values), dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise LoopError("no finite values to pick from")
    return float(array.min())


def worst_high(values):
    array = np.asarray(list(values), dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise LoopError("no finite values to pick from")
    return float(array.max())


# Logic blocks of the time-domain loop

def gain_code(kdco_hz, ref_hz=250e6):
    """NORM_GAIN, fREF over the fine gain in LSB a cycle, U12.4 and saturated at 16 bits."""
    gain = abs(float(kdco_hz))
    if not math.isfinite(gain) or gain == 0:
        raise LoopError(f"fine gain {kdco_hz!r} Hz per LSB is not usable")
    return min(int(round(ref_hz / gain * GAIN_ONE)), GAIN_MAX)


class Filter:
    """PI filter with normalisation, rounding of the code and a clamped integrator.

    A positive error means the DCO lags, and the DCO speeds up as the code falls, so
    the error is subtracted.
    """

    def __init__(self, gain, preset, alpha=ALPHA, rho=RHO, quantise=True):
        self.gain = gain / GAIN_ONE
        self.alpha = alpha
        self.rho = rho
        self.integral = float(preset)
        self.quantise = quantise

    def update(self, phe):
        self.integral -= self.rho * self.gain * phe
        if self.quantise:
            self.integral = min(max(self.integral, 0.0), FINE_MAX + 1 - 2 ** -26)
        code = self.integral - self.alpha * self.gain * phe
        if not self.quantise:
            return code
        return int(min(max(math.floor(code + 0.5), 0), FINE_MAX))


class Tdc:
    """TDC reading of the phase at FREF, with the decoder's running period estimate.

    The edge before FREF reads to the middle of its step. The period estimate takes
    each same-polarity edge pair inside the span directly while held for calibration,
    otherwise 1/1024 of each new pair a cycle, and holds when the word shows no pair.
    While held, an estimate that the word shows too short is replaced by twice the
    spacing of the rising and falling edges, as the logic's decoder does. step_s may
    be changed between readings to model a supply drift.
    """

    def __init__(self, step_s, period_s, nt=NT, offset=0.0, quantise=True, seeded=True, hold=False,
                 average=PERIOD_AVERAGE):
        self.step = step_s
        self.average = average
        self.nt = nt
        self.offset = offset
        self.quantise = quantise
        self.seeded = seeded
        self.hold = hold
        self.estimate = round(period_s / step_s * 256) / 256

    def pair(self, first, period):
        """Spacing of the first two edges, in whole steps, or None when the second is out of span."""
        second = first + period
        if second + self.offset >= self.nt:
            return None
        return math.floor(second + self.offset) - math.floor(first + self.offset)

    def read(self, since_rise_s, period_s):
        """Fraction of the cycle from the last rising CKV edge to FREF."""
        if not self.quantise:
            return since_rise_s / period_s
        period = period_s / self.step
        rise = since_rise_s / self.step
        fall = (since_rise_s + period_s / 2) % period_s / self.step
        pairs = [spacing for spacing in (self.pair(rise, period), self.pair(fall, period)) if spacing is not None]
        if pairs:
            measured = sum(pairs) / len(pairs)
            if self.seeded and not self.hold:
                self.estimate += (measured - self.estimate) / self.average
            else:
                self.estimate = measured
            self.seeded = True
        elif self.hold and self.too_short(rise, fall):
            self.estimate = 2 * abs(math.floor(rise + self.offset) - math.floor(fall + self.offset))
        return (math.floor(rise + self.offset) + 0.5) / self.estimate

    def too_short(self, rise, fall):
        """Whether the word shows the estimate too short: at or below the time since the rising
        edge, or short of a second edge that the span would hold."""
        whole = math.floor(self.estimate)
        first_rise = math.floor(rise + self.offset)
        first_fall = math.floor(fall + self.offset)
        return first_rise >= whole or self.nt - first_rise > whole + 1 or self.nt - first_fall > whole + 1


class Dither:
    """Dither of PHASE_OFFSET in TDC steps, the first difference of a fixed-seed LFSR's bits.

    Each bit b is taken as +1 or -1, and the dither is amplitude * (b[k] - b[k-1]), so
    its density falls to zero at dc and it takes the values -2, 0 and +2 times the
    amplitude. The LFSR is the logic's: 16 bits, taps 16, 14, 13 and 11.
    """

    def __init__(self, amplitude=DITHER_AMPLITUDE, seed=DITHER_SEED):
        if not 0 < seed < 1 << 16:
            raise LoopError(f"LFSR seed {seed!r} is not a non-zero 16-bit value")
        self.amplitude = amplitude
        self.state = seed
        self.previous = self.state & 1

    def __call__(self):
        bit = self.state & 1
        value = self.amplitude * 2 * (bit - self.previous)
        self.previous = bit
        feedback = (self.state ^ (self.state >> 2) ^ (self.state >> 3) ^ (self.state >> 5)) & 1
        self.state = (self.state >> 1) | (feedback << 15)
        return value


class LockDetector:
    """LOCK as the logic's detector sets it: 32 samples in a row under 2 steps, dropped after 4 over 8."""

    def __init__(self):
        self.good = 0
        self.bad = 0
        self.locked = False

    def __call__(self, phe_steps):
        size = abs(phe_steps)
        self.good = self.good + 1 if size < LOCK_STEPS else 0
        self.bad = self.bad + 1 if size > DROP_STEPS else 0
        if self.good >= LOCK_COUNT:
            self.locked = True
        if self.bad >= DROP_COUNT:
            self.locked = False
        return self.locked


@dataclass
class Trace:
    phe: np.ndarray
    output_phase: np.ndarray
