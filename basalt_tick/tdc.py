"""TDC words and step"""
import math
import resource
from pathlib import Path

import numpy as np

from . import spice

NT = 80
MIN_RUN = 4


def span(step, taps=NT):
    """Time covered by a chain of taps, which has one interval fewer than it has taps."""
    try:
        step = float(step)
    except (TypeError, ValueError):
        raise ValueError(f"step is not a number, got {step!r}") from None
    if not math.isfinite(step) or step <= 0:
        raise ValueError(f"step must be positive and finite, got {step}")
    if isinstance(taps, bool) or not isinstance(taps, (int, np.integer)) or taps < 2:
        raise ValueError(f"a chain needs a whole number of taps, at least 2, got {taps!r}")
    return (int(taps) - 1) * step


def bits(levels, vdd):
    """Threshold sampled Q levels at half the supply."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError(f"expected one word of levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("word holds a level that is not a number")
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd}")
    return (levels > vdd / 2).astype(int)


def unresolved(levels, vdd, margin=0.2):
    """Indices of Q levels that sit between the rails, further than margin*vdd from both."""
    levels = np.asarray(levels, dtype=float)
    return np.where((levels > margin * vdd) & (levels < (1 - margin) * vdd))[0]


def _check_word(word):
    word = np.asarray(word)
    if word.ndim != 1 or word.size < 2:
        raise ValueError(f"expected one word of bits, got shape {word.shape}")
    if not np.all((word == 0) | (word == 1)):
        raise ValueError("word holds a value other than 0 and 1")
    return word.astype(int)


def _runs(word):
    starts = [0] + [k for k in range(1, len(word)) if word[k] != word[k - 1]]
    ends = starts[1:] + [len(word)]
    return [(start, end, int(word[start])) for start, end in zip(starts, ends)]


def clean(word, min_run=MIN_RUN):
    """Remove bubbles: flip every inner run shorter than min_run, shortest first.

    Runs that touch either end of the word are kept, because a CKV edge can lie
    just inside the span.
    """
    word = _check_word(word).copy()
    for _ in range(len(word)):
        inner = _runs(word)[1:-1]
        short = [run for run in inner if run[1] - run[0] < min_run]
        if not short:
            break
        start, end, value = min(short, key=lambda run: run[1] - run[0])
        word[start:end] = 1 - value
    return word


def edges(word, min_run=MIN_RUN):
    """Positions of rising and falling CKV edges in a word, in steps.

    A rising edge k steps before the sample shows as ones below k and zeros from k
    on, and is placed at k - 0.5. Each position counts the ones across the
    transition between the middles of its two runs, so a bubble moves it by no
    more than its own size.
    """
    raw = _check_word(word)
    runs = _runs(clean(raw, min_run))
    rising, falling = [], []
    for before, after in zip(runs, runs[1:]):
        low = (before[0] + before[1]) // 2 if before[0] > 0 else 0
        high = (after[0] + after[1] + 1) // 2 if after[1] < len(raw) else len(raw)
        ones = int(raw[low:high].sum())
        if before[2] == 1:
            rising.append(low + ones - 0.5)
        else:
            falling.append(high - ones - 0.5)
    return rising, falling


def period(word, min_run=MIN_RUN):
    """Mean spacing of same-polarity edges in steps, or None when the word has no pair."""
    rising, falling = edges(word, min_run)
    gaps = list(np.diff(rising)) + list(np.diff(falling))
    return float(np.mean(gaps)) if gaps else None


def match(positions, delays, ckv_period, step_guess):
    """Pair word edge positions with edge delays before the sample.

    positions are edge positions of one polarity in one word (steps), and delays
    are the times from CKV edges of that polarity to the sample (seconds, negative
    for an edge just after it, which the FREF tree's delay can still let in).
    Returns (position, delay) pairs. The common offset is taken within half a CKV
    period of zero.
    """
    positions = list(positions)
    delays = np.sort(np.asarray(delays, dtype=float))
    if not positions:
        return []
    if delays.size == 0:
        raise ValueError("word has edges but no CKV edge lies near the sample")
    offset = delays[0] - positions[0] * step_guess
    offset -= ckv_period * math.floor(offset / ckv_period + 0.5)
    pairs = []
    for position in positions:
        expected = offset + position * step_guess
        nearest = delays[np.argmin(np.abs(delays - expected))]
        if abs(nearest - expected) > ckv_period / 4:
            raise ValueError(f"edge at {position} steps matches no CKV edge")
        pairs.append((position, float(nearest)))
    return pairs


def fit(rising_pairs, falling_pairs):
    """Least-squares step over both polarities, each with its own offset.

    Returns (step, rising offset, falling offset, residuals in steps).
    """
    rows, targets = [], []
    for pairs, column in ((rising_pairs, 0), (falling_pairs, 1)):
        for position, delay in pairs:
            row = [position, 0.0, 0.0]
            row[1 + column] = 1.0
            rows.append(row)
            targets.append(delay)
    if not rising_pairs or not falling_pairs:
        raise ValueError("fit needs edges of both polarities")
    positions = [p for p, _ in rising_pairs] + [p for p, _ in falling_pairs]
    if max(positions) - min(positions) < 2 * MIN_RUN:
        raise ValueError("edges span too few steps to fit a slope")
    matrix = np.array(rows)
    solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    step, rise_offset, fall_offset = solution
    if not step > 0:
        raise ValueError(f"fitted step {step} is not positive")
    residuals = (np.array(targets) - matrix @ solution) / step
    return float(step), float(rise_offset), float(fall_offset), residuals


def crossings(time_axis, values, level, rising=True):
    """Interpolated times at which values cross level in one direction."""
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.where((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.where((values[:-1] > 0) & (values[1:] <= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def tap_delays(time_axis, taps, start, level):
    """Times at which a CKV edge launched after start reaches each chain tap.

    taps holds one column for each tap in chain order. Each tap's next crossing
    in either direction is taken after the previous tap's.
    """
    times = []
    last = start
    for column in np.asarray(taps).T:
        both = np.concatenate([crossings(time_axis, column, level, True),
                               crossings(time_axis, column, level, False)])
        later = np.sort(both[both > last])
        if later.size == 0:
            return None
        times.append(later[0])
        last = later[0]
    return np.array(times)


def chain_steps(time_axis, taps, launches, level, until):
    """Tap-to-tap delays of every CKV edge that crosses the whole chain before until."""
    steps = []
    for launch in launches:
        times = tap_delays(time_axis, taps, launch, level)
        if times is not None and times[-1] < until:
            steps.append(np.diff(times))
    if not steps:
        raise ValueError("no CKV edge crossed the whole chain")
    return np.array(steps)


def step_deck(setup, ckv_period=500e-12, stop=1.6e-9):
    """Deck that runs CKV through the chain with FREF held low."""
    taps = " ".join(f"v(xtdc.c{k})" for k in range(NT))
    outputs = " ".join(f"q{k}" for k in range(NT))
    loads = "\n".join(f"Cq{k} q{k} VSS 0.5f" for k in range(NT))
    half = ckv_period / 2 - 20e-12
    return f"""TDC step
.include {Path(setup.header).resolve()}
.include {Path(setup.netlist).resolve()}
.options method=trap

* supply ramp: the TSPC nodes float at DC, so the run starts from zero
Vdd VDD 0 pwl(0 0 50p {{vdd}})
Vss VSS 0 0

* CKV through an output-buffer-like inverter
Vckv ckvsrc 0 pulse({{vdd}} 0 100p 20p 20p {half:.4e} {ckv_period:.4e})
Nckp ckv ckvsrc VDD VDD pmos_lvt l=20n nfin=4
Nckn ckv ckvsrc VSS VSS nmos_lvt l=20n nfin=4
Cckv ckv VSS {{cwire}}

* FREF held low through an inverter
Nfp fref VDD VDD VDD pmos_lvt l=20n nfin=2
Nfn fref VDD VSS VSS nmos_lvt l=20n nfin=2
Cfref fref VSS 2f

Xtdc ckv fref {outputs} VDD VSS tdc
{loads}

.tran 0.5p {stop:.4e} 0 2p uic
.control
run
wrdata step.txt v(ckv) {taps}
.endc
.end
"""


def step(setup, folder):
    """TDC step in seconds at the setup's corner, from the chain's tap crossings."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(step_deck(setup), folder, "tdc_step")
    time_axis, values = spice.read_table(folder / "step.txt", columns=NT + 1)
    level = setup.vdd / 2
    launches = np.concatenate([crossings(time_axis, values[:, 0], level, True),
                               crossings(time_axis, values[:, 0], level, False)])
    steps = chain_steps(time_axis, values[:, 1:], np.sort(launches), level, time_axis[-1])
    print(f"tdc step: {steps.shape[0]} edges, mean {steps.mean() * 1e12:.2f} ps "
          f"({resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began:.0f} s of CPU)", flush=True)
    return float(steps.mean())
