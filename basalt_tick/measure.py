"""Waveform and loop measurements"""
from dataclasses import dataclass

import numpy as np
from scipy import optimize


def _series(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _integer(value, name, low, high):
    try:
        whole = float(value).is_integer()
    except (TypeError, ValueError):
        whole = False
    if isinstance(value, (bool, np.bool_)) or not whole:
        raise ValueError(f"{name} must be an integer, got {value!r}")
    number = int(value)
    if not low <= number <= high:
        raise ValueError(f"{name} must lie in {low} to {high}, got {number}")
    return number


def _edge_train(edges, minimum=3):
    times = _series(edges, "edges", minimum)
    spacing = np.diff(times)
    if np.any(spacing <= 0):
        raise ValueError("edges are not strictly increasing")

    # Reject a missing or doubled edge, which would bend every fit below
    typical = np.median(spacing)
    if np.any(spacing < 0.5 * typical) or np.any(spacing > 1.5 * typical):
        worst = spacing[np.argmax(np.abs(spacing - typical))]
        raise ValueError(f"edge spacing {worst:.4g} s is far from the median {typical:.4g} s, "
                         "so an edge is missing or extra")
    return times


def crossings(t, v, level, rising=True, hysteresis=0.1):
    """Interpolated times at which v crosses level in one direction.

    The band around the level is +/- hysteresis times the waveform's swing. A rising
    edge counts only when the waveform passes from below the band to above it (a
    falling edge the other way), so ripple inside the band is never taken for an
    edge. The time returned is the last crossing of the level itself on that passage.
    """
    time = _series(t, "t", 2)
    value = _series(v, "v", 2)
    if time.size != value.size:
        raise ValueError(f"t has {time.size} samples and v has {value.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("t is not strictly increasing")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is not finite")
    swing = value.max() - value.min()
    if swing == 0:
        raise ValueError("v is flat, so no hysteresis band can be set")
    band = _positive(hysteresis, "hysteresis") * swing

    # Mark samples clearly below (-1) and above (+1) the band
    side = np.zeros(time.size, dtype=int)
    side[value < level - band] = -1
    side[value > level + band] = 1
    if not rising:
        side = -side
    decided = np.flatnonzero(side)

    # Take each move from the low side to the high side as one edge
    moves = np.flatnonzero((side[decided[:-1]] == -1) & (side[decided[1:]] == 1))
    above = value >= level if rising else value <= level
    result = []
    for move in moves:
        start, stop = decided[move], decided[move + 1]
        steps = np.flatnonzero(~above[start:stop] & above[start + 1:stop + 1])
        i = start + steps[-1]
        fraction = (level - value[i]) / (value[i + 1] - value[i])
        result.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(result)


def frequency(edges):
    """Mean frequency in Hz, the slope of a least-squares fit of edge index against time."""
    times = _edge_train(edges, 2)
    index = np.arange(times.size)
    return float(np.polyfit(times - times[0], index, 1)[0])


def tie(edges, frequency=None):
    """Time interval error of each edge in seconds, against an ideal clock.

    Without a frequency the ideal clock's period and phase are both fitted by least
    squares. With a frequency only its phase is fitted.
    """
    times = _edge_train(edges, 3 if frequency is None else 2)
    index = np.arange(times.size, dtype=float)
    if frequency is None:
        slope, offset = np.polyfit(index, times - times[0], 1)
        return times - times[0] - (slope * index + offset)
    error = times - times[0] - index / _positive(frequency, "frequency")
    return error - error.mean()


@dataclass
class ToneFit:
    """Parts of a fitted time interval error, in seconds, at each edge.

    unlocked is the fitted tone that is not locked to the supply tone, at unlocked_hz,
    and is zero with unlocked_hz None when the edges hold none.
    """
    times: np.ndarray
    tie: np.ndarray
    drift: np.ndarray
    tone: np.ndarray
    unlocked: np.ndarray
    unlocked_hz: float | None
    residual: np.ndarray
    pp: float
    tau: float

    @property
    def residual_rms(self):
        return float(np.sqrt(np.mean(self.residual ** 2)))


def _tone_columns(times, tone_hz, harmonics):
    columns = []
    for h in range(1, harmonics + 1):
        angle = 2 * np.pi * h * tone_hz * times
        columns += [np.sin(angle), np.cos(angle)]
    return columns


DRIFT_TERMS = 4
RESIDUAL_BAR = 0.1e-12
UNLOCKED_GAIN = 0.5
UNLOCKED_FLOOR = 0.1
UNLOCKED_GRID = 8


def _fit_with_drift(elapsed, data, tone, shortest, taus):
    # Fit a quadratic and an exponential for the drift, because the regulator and
    # bank lines settle exponentially and a cubic alone leaves several percent of a
    # short-lived decay in the tone terms.
    window = elapsed[-1]
    scaled = elapsed / window
    polynomial = [np.ones_like(scaled), scaled, scaled ** 2]
    best = None
    for tau in np.geomspace(shortest, 10 * window, taus):
        matrix = np.column_stack(polynomial + [np.exp(-elapsed / tau)] + tone)
        coefficients = np.linalg.lstsq(matrix, data, rcond=None)[0]
        residual = data - matrix @ coefficients
        cost = residual @ residual
        if best is None or cost < best[0]:
            best = (cost, float(tau), matrix, coefficients, residual)
    return best[1:]


def _cost(elapsed, data, tau, tone, extra):
    scaled = elapsed / elapsed[-1]
    matrix = np.column_stack([np.ones_like(scaled), scaled, scaled ** 2, np.exp(-elapsed / tau)] + tone + extra)
    residual = data - matrix @ np.linalg.lstsq(matrix, data, rcond=None)[0]
    return float(residual @ residual)


def _unlocked_search(elapsed, data, tau, tone, tone_hz, rate):
    """Frequency of the unlocked tone that best explains the residual, and its cost.

    Candidates lie below half the edge rate and at least one bin (the inverse of the
    window) from every multiple of the tone, because closer in the window can't tell an
    unlocked tone from a locked one.
    """
    window = elapsed[-1]
    candidates = np.arange(1 / window, rate / 2, 1 / (UNLOCKED_GRID * window))
    multiple = np.round(candidates / tone_hz) * tone_hz
    candidates = candidates[np.abs(candidates - multiple) >= 1 / window]
    if candidates.size == 0:
        return None, np.inf

    def cost(frequency):
        return _cost(elapsed, data, tau, tone, _tone_columns(elapsed, frequency, 1))

    costs = [cost(frequency) for frequency in candidates]
    best = candidates[int(np.argmin(costs))]

    # Refine between the neighbouring grid points, staying outside the excluded bins
    half = 1 / (UNLOCKED_GRID * window)
    low, high = best - half, best + half
    nearest = np.round(best / tone_hz) * tone_hz
    if nearest >= best:
        high = min(high, nearest - 1 / window)
    else:
        low = max(low, nearest + 1 / window)
    refined = optimize.minimize_scalar(cost, bounds=(low, high), method="bounded",
                                       options={"xatol": 1e-6 / window})
    if refined.fun < min(costs):
        return float(refined.x), float(refined.fun)
    return float(best), float(min(costs))


def tone_fit(edges, tone_hz, harmonics=3, taus=80, residual_bar=RESIDUAL_BAR):
    """Split the time interval error into a slow drift, the tone-locked part and a residual.

    The drift is a quadratic in time plus one decaying exponential, and the tone-locked
    part is a sine and cosine at the tone and each harmonic up to harmonics times the
    tone. The exponential's time constant is the best of a fixed logarithmic grid of
    taus values from a tenth of a tone period to ten times the window, each solved
    by linear least squares. The peak-to-peak of the tone-locked part is taken over a
    finely sampled tone period, not only at the edges.

    A tone that is not locked to the supply tone leaks into the locked terms over a
    window of a few periods, so one unlocked sine is fitted beside them when the
    residual's rms is over a tenth of residual_bar and the sine at least halves its
    energy. Its frequency must lie a bin (the inverse of
    the window) or more from every multiple of the tone. The fit raises ValueError
    when the residual's rms is over residual_bar (seconds), because the figure would
    then hold an unknown share of content that is neither drift nor the tone.
    """
    times = _edge_train(edges)
    tone_hz = _positive(tone_hz, "tone_hz")
    harmonics = _integer(harmonics, "harmonics", 1, 16)
    taus = _integer(taus, "taus", 1, 1000)
    residual_bar = _positive(residual_bar, "residual_bar")
    window = times[-1] - times[0]
    if window * tone_hz < 2:
        raise ValueError(f"edges span {window * tone_hz:.2f} tone periods, at least 2 needed")
    rate = (times.size - 1) / window
    if harmonics * tone_hz >= rate / 2:
        raise ValueError(f"harmonic {harmonics} of {tone_hz:g} Hz is above half the edge rate")
    unknowns = DRIFT_TERMS + 2 * harmonics + 2
    if times.size < 3 * unknowns:
        raise ValueError(f"{times.size} edges are too few to fit {unknowns} terms")

    # Fit drift and tone together
    error = tie(times)
    elapsed = times - times[0]
    tone = _tone_columns(elapsed, tone_hz, harmonics)
    tau, matrix, coefficients, residual = _fit_with_drift(elapsed, error, tone, 0.1 / tone_hz, taus)

    # Add an unlocked tone when it explains most of what is left
    unlocked_hz = None
    locked_terms = 2 * harmonics
    frequency, cost = None, np.inf
    if np.sqrt(np.mean(residual ** 2)) > UNLOCKED_FLOOR * residual_bar:
        frequency, cost = _unlocked_search(elapsed, error, tau, tone, tone_hz, rate)
    if frequency is not None and cost < UNLOCKED_GAIN * float(residual @ residual):
        for _ in range(2):
            extra = _tone_columns(elapsed, frequency, 1)
            tau, matrix, coefficients, residual = _fit_with_drift(elapsed, error, tone + extra,
                                                                  0.1 / tone_hz, taus)
            frequency = _unlocked_search(elapsed, error, tau, tone, tone_hz, rate)[0]
        extra = _tone_columns(elapsed, frequency, 1)
        tau, matrix, coefficients, residual = _fit_with_drift(elapsed, error, tone + extra, 0.1 / tone_hz, taus)
        unlocked_hz = frequency

    # Evaluate each part at the edges and the locked part over one period
    split = DRIFT_TERMS
    locked_columns = slice(split, split + locked_terms)
    locked = matrix[:, locked_columns] @ coefficients[locked_columns]
    drift = matrix[:, :split] @ coefficients[:split]
    unlocked = matrix[:, split + locked_terms:] @ coefficients[split + locked_terms:]
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if rms > residual_bar:
        found = f" after an unlocked tone at {unlocked_hz / 1e6:.2f} MHz" if unlocked_hz else ""
        raise ValueError(f"tone fit residual {rms * 1e12:.3f} ps rms{found} is over the bar of "
                         f"{residual_bar * 1e12:.3f} ps, so the edges hold more than drift and the tone")
    phase = np.linspace(0, 1 / tone_hz, 64 * harmonics + 1)
    wave = np.column_stack(_tone_columns(phase, tone_hz, harmonics)) @ coefficients[locked_columns]
    return ToneFit(times, error, drift, locked, unlocked, unlocked_hz, residual, float(wave.max() - wave.min()),
                   float(tau))


def tone_jitter_pp(edges, tone_hz, harmonics=3, residual_bar=RESIDUAL_BAR):
    """Peak-to-peak of the tone-locked time interval error in seconds, drift excluded."""
    return tone_fit(edges, tone_hz, harmonics, residual_bar=residual_bar).pp


def tone_amplitude(t, v, tone_hz, step=None, taus=80):
    """Peak amplitude of the component of a sampled waveform at tone_hz.

    The waveform is resampled on a uniform grid (step, default a thousandth of a tone
    period), so that the simulator's uneven time steps carry no weight, and fitted with
    a sine and cosine at the tone and the drift of tone_fit.
    """
    time = _series(t, "t", 2)
    value = _series(v, "v", 2)
    if time.size != value.size:
        raise ValueError(f"t has {time.size} samples and v has {value.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("t is not strictly increasing")
    tone_hz = _positive(tone_hz, "tone_hz")
    taus = _integer(taus, "taus", 1, 1000)
    window = time[-1] - time[0]
    if window * tone_hz < 2:
        raise ValueError(f"t spans {window * tone_hz:.2f} tone periods, at least 2 needed")
    step = _positive(step, "step") if step is not None else 1e-3 / tone_hz
    if window / step > 1e7:
        raise ValueError(f"step {step:g} s gives over 1e7 points")

    # Resample and fit
    grid = np.arange(time[0], time[-1], step)
    level = np.interp(grid, time, value)
    elapsed = grid - grid[0]
    coefficients = _fit_with_drift(elapsed, level, _tone_columns(elapsed, tone_hz, 1), 0.1 / tone_hz, taus)[2]
    return float(np.hypot(coefficients[-2], coefficients[-1]))


def spur_dbc(edges, f_ref, drift_order=2):
    """Reference spur in dBc from the phase modulation of an edge train at f_ref.

    The time interval error is fitted with a polynomial drift of drift_order and a sine
    and cosine at f_ref. The tone's peak time deviation A becomes a phase deviation
    beta = 2 pi fc A at the carrier fc, and the spur is 20 log10(beta / 2).
    """
    times = _edge_train(edges)
    f_ref = _positive(f_ref, "f_ref")
    drift_order = _integer(drift_order, "drift_order", 1, 4)
    window = times[-1] - times[0]
    if window * f_ref < 2:
        raise ValueError(f"edges span {window * f_ref:.2f} reference periods, at least 2 needed")
    carrier = frequency(times)
    if f_ref >= carrier / 2:
        raise ValueError(f"f_ref {f_ref:g} Hz is above half the carrier {carrier:g} Hz")
    if times.size < 3 * (drift_order + 3):
        raise ValueError(f"{times.size} edges are too few for the spur fit")

    # Fit drift and spur together
    error = tie(times)
    elapsed = times - times[0]
    scaled = elapsed / window
    columns = [scaled ** p for p in range(drift_order + 1)] + _tone_columns(elapsed, f_ref, 1)
    coefficients = np.linalg.lstsq(np.column_stack(columns), error, rcond=None)[0]
    amplitude = np.hypot(coefficients[-2], coefficients[-1])
    beta = 2 * np.pi * carrier * amplitude
    if beta == 0:
        raise ValueError("no modulation at f_ref, the spur level is undefined")
    return float(20 * np.log10(beta / 2))


def count_errors(phv, n):
    """Number of cycles whose count increment modulo 64 differs from n."""
    counts = _series(phv, "phv", 2)
    if np.any(counts != np.round(counts)) or np.any(counts < 0) or np.any(counts > 63):
        raise ValueError("phv must hold 6-bit counts, integers 0 to 63")
    n = _integer(n, "n", 1, 63)
    steps = np.mod(np.diff(counts.astype(int)), 64)
    return int(np.count_nonzero(steps != n))


def sign_ok(phe, fine, phase=None):
    """1 when the loop corrects an initial phase offset in the right direction, else 0.

    A positive PHE means the reference leads the DCO, so the DCO must speed up, and
    its frequency rises as the fine code falls. With s the sign of phe[0], the result
    is 1 when all of these hold:
      - the first fine code that differs from fine[0] moves by -s,
      - the mean of fine over the run minus fine[0] has the sign -s,
      - when phase is given, |phase[-1]| < |phase[0]|.
    A fine code that never moves gives 0. A zero initial PHE can't be judged and raises.
    """
    error = _series(phe, "phe", 2)
    code = _series(fine, "fine", 2)
    if error.size != code.size:
        raise ValueError(f"phe has {error.size} cycles and fine has {code.size}")
    sense = np.sign(error[0])
    if sense == 0:
        raise ValueError("the initial PHE is zero, so the correction has no expected sign")

    # Check the first move and the average move of the fine code
    moved = np.flatnonzero(code != code[0])
    if moved.size == 0:
        return 0
    first = np.sign(code[moved[0]] - code[0])
    average = np.sign(np.mean(code - code[0]))
    if first != -sense or average != -sense:
        return 0

    # Check that the output phase error shrinks
    if phase is not None:
        output = _series(phase, "phase", 2)
        if abs(output[-1]) >= abs(output[0]):
            return 0
    return 1


def agreement_pct(reference_phase, measured_phase):
    """Largest difference of two phase trajectories' per-cycle increments, in percent of the
    reference's largest increment.

    A loop gain that is off by a share g scales every increment of a phase step's
    response by about 1 + g at the first cycle, so the figure reads the gain error
    one to one.
    """
    reference = _series(reference_phase, "reference_phase", 2)
    measured = _series(measured_phase, "measured_phase", 2)
    if reference.size != measured.size:
        raise ValueError(f"reference_phase has {reference.size} values and measured_phase has {measured.size}")
    expected = np.diff(reference)
    largest = np.max(np.abs(expected))
    if largest == 0:
        raise ValueError("the reference phase never moves, so its increments give no scale")
    return float(100 * np.max(np.abs(np.diff(measured) - expected)) / largest)


def settled(phe, step, hold=32):
    """First cycle from which |phe| stays below step for hold cycles, or None.

    phe and step are in the same unit (cycles or TDC steps).
    """
    error = _series(phe, "phe")
    step = _positive(step, "step")
    hold = _integer(hold, "hold", 1, 10 ** 9)
    inside = np.abs(error) < step
    run = 0
    for i, ok in enumerate(inside):
        run = run + 1 if ok else 0
        if run == hold:
            return i - hold + 1
    return None
