"""Output phase of the loop runs"""
import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .dco import series


@dataclass
class SpurFit:
    """Reference spur of an edge train and the fit it came from.

    levels_dbc holds the level at each fitted harmonic of fREF, the first being the
    reference spur. bound_dbc is the level of the modulation at fREF raised by three
    standard errors of its fit, with the residual taken as white, so a spur read
    well below the residual shows as a bound far above it.
    """
    dbc: float
    levels_dbc: list
    start: float
    stop: float
    edges: int
    updates: int
    residual_rms: float
    bound_dbc: float


def _level(beta):
    # A phase modulation of beta radians at fm puts a sideband of J1(beta), about
    # beta / 2, at each of +/-fm, so the spur is 20 log10(beta / 2) dBc.
    return 20 * math.log10(beta / 2)


def reference_spur(edges, ref_hz, start, stop, updates=(), harmonics=3, order=2):
    """Reference spur in dBc from the rising edge times of a clock between start and stop.

    The clock's phase in cycles is fitted against time with a polynomial of the given
    order, a change of slope at each time in updates, and a sine and cosine at each of
    the first harmonics of ref_hz. The DCO's frequency moves only when the loop changes
    its code, so updates should hold those times and no others, because beside a
    polynomial of second order a slope change at every reference edge can stand in for
    part of the modulation at ref_hz. The polynomial takes the ring's slow drift. The
    spur is read from the fitted modulation at ref_hz.
    """
    times = series(edges, "edges", 3)
    if np.any(np.diff(times) <= 0):
        raise ValueError("edges are not strictly increasing")
    try:
        ref_hz, start, stop = float(ref_hz), float(start), float(stop)
    except (TypeError, ValueError):
        raise ValueError("ref_hz, start and stop must be numbers") from None
    if not (math.isfinite(ref_hz) and ref_hz > 0):
        raise ValueError(f"ref_hz must be positive and finite, got {ref_hz}")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ValueError(f"the window {start:g} s to {stop:g} s is empty")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number of at least 1, got {harmonics!r}")
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or not 1 <= order <= 4:
        raise ValueError(f"order must be a whole number from 1 to 4, got {order!r}")
    knots = series(updates, "updates", 0)
    window = stop - start
    if window * ref_hz < 2 - 1e-9:
        raise ValueError(f"the window holds {window * ref_hz:.2f} reference periods, at least 2 needed")

    # Check that the edges cover the window
    inside = (times >= start) & (times <= stop)
    chosen = times[inside]
    if chosen.size < 3:
        raise ValueError(f"{chosen.size} edges lie in the window")
    period = float(np.median(np.diff(chosen)))
    if chosen[0] - start > 1.5 * period or stop - chosen[-1] > 1.5 * period:
        raise ValueError(f"the edges from {times[0]:.6g} s to {times[-1]:.6g} s do not cover the window "
                         f"{start:.6g} s to {stop:.6g} s")
    if np.max(np.diff(chosen)) > 1.5 * period:
        raise ValueError("an edge is missing inside the window")
    if harmonics * ref_hz >= 0.5 / period:
        raise ValueError(f"harmonic {harmonics} of {ref_hz:g} Hz is above half the clock's "
                         f"{1 / period:g} Hz")

    # Build the columns of the fit
    count = np.flatnonzero(inside).astype(float)
    scaled = (chosen - start) / window
    columns = [scaled ** power for power in range(order + 1)]

    # Drop a slope change with no edge on one side, which the polynomial already holds
    knots = knots[(knots > chosen[0]) & (knots < chosen[-1])]
    columns += [np.maximum(scaled - (knot - start) / window, 0.0) for knot in knots]
    trend = len(columns)
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * ref_hz * (chosen - start)
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    if chosen.size < 2 * matrix.shape[1]:
        raise ValueError(f"{chosen.size} edges are too few for a fit of {matrix.shape[1]} terms")

    # Fit, then read each harmonic as a phase modulation in radians
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, count, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the fit's terms are not independent over the window")
    residual = count - matrix @ coefficients
    tones = coefficients[trend:].reshape(harmonics, 2)
    betas = 2 * np.pi * np.hypot(tones[:, 0], tones[:, 1])
    if betas[0] == 0:
        raise ValueError("no modulation at fREF, so the spur level is undefined")
    levels = [_level(beta) if beta > 0 else -math.inf for beta in betas]

    # Bound the fundamental by its standard error
    rms = float(np.sqrt(np.mean(residual ** 2)))
    variance = rms ** 2 * chosen.size / (chosen.size - matrix.shape[1])
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    spread = 2 * np.pi * math.sqrt(covariance[trend, trend] + covariance[trend + 1, trend + 1])
    bound = _level(betas[0] + 3 * spread)
    return SpurFit(levels[0], levels, start, stop, int(chosen.size), int(knots.size), rms, bound)


def agreement_pct(measured, modelled):
    """Largest difference of the per-cycle output phase increments, in percent of the model's largest.

    Both hold the output phase error in cycles at the same reference edges, from the
    first kept sample on, taken from edge times rather than from PHE. Only the
    increments from one sample to the next are compared, so the two traces need not
    start from the same value. A longer model trace is cut to the run's length.
    """
    run = series(measured, "measured", 2)
    model = series(modelled, "modelled", 2)
    if model.size < run.size:
        raise ValueError(f"the model gives {model.size} cycles and the run {run.size}")
    return measure.agreement_pct(model[:run.size], run)


def tdc_position(phase, phe, step_cycles):
    """Where the first sample sat inside its TDC bin, as a share of a step from 0 to 1.

    phase is the output phase error of each sample from edge times, and phe the PHE
    that the logic read for it, both in cycles. As the error falls by u, the TDC's
    reading of the edge moves by u / step across bin edges, so PHE moves by
    floor(position + u / step) whole steps. Every position that explains the most
    samples is found, and the middle of that range is returned with the share of
    samples it explains.
    """
    error = series(phase, "phase", 2)
    reading = series(phe, "phe", 2)
    if reading.size != error.size:
        raise ValueError(f"phase has {error.size} samples and phe has {reading.size}")
    try:
        step = float(step_cycles)
    except (TypeError, ValueError):
        raise ValueError(f"step {step_cycles!r} is not a number") from None
    if not (math.isfinite(step) and 0 < step < 0.5):
        raise ValueError(f"step {step!r} cycles is not a TDC step")
    moved = (error[0] - error) / step
    steps = np.rint((reading[0] - reading) / step)
    if np.max(np.abs((reading[0] - reading) / step - steps)) > 0.25:
        raise ValueError("PHE does not move in whole TDC steps")

    # Score every position on a fine grid and keep the best run of them
    grid = (np.arange(1000) + 0.5) / 1000
    scores = np.array([np.count_nonzero(np.floor(position + moved) == steps) for position in grid])
    best = np.flatnonzero(scores == scores.max())
    runs = np.split(best, np.flatnonzero(np.diff(best) > 1) + 1)
    widest = max(runs, key=len)
    return float(np.mean(grid[widest])), float(scores.max() / error.size)
