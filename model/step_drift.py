"""TDC step drift after lock"""
from dataclasses import dataclass

import numpy as np

from . import calibration, loop, noise
from .plant import Plant

SETTLE_CYCLES = 6000
RAMP_CYCLES = 4000
RECOVER_CYCLES = 8000
PHASE_STEPS = 16
STEP_SPACING = 200
STEP_WINDOW = 64
STEP_SIZE_STEPS = 4.0
BASELINE = 16


class DriftError(ValueError):
    pass


@dataclass
class Reading:
    gain: float
    expected: float
    estimate_steps: float
    period_steps: float


@dataclass
class Result:
    n: int
    change: float
    before: Reading
    after: Reading
    lock_dropped: int


def expected_gain(parameters, driver, gain_code):
    """Loop gain from the local fine gain, NORM_GAIN and the period estimate against the true period."""
    plant = driver.plant
    kdco = abs(parameters.fine_gain(*plant.code))
    period = 1 / plant.frequency(plant.code, plant.time)
    return kdco * gain_code / loop.GAIN_ONE / parameters.ref_hz * period / (driver.tdc.estimate * driver.tdc.step)


def drift(parameters, n, change, position=0.0, seed=None, step_size=STEP_SIZE_STEPS):
    """Calibrate and lock, read the gain from small DCO phase steps, move the TDC step by change, read it again.

    change is the relative move of the TDC step, ramped over RAMP_CYCLES once the loop has
    settled. The phase steps alternate in sign and grow from step_size TDC steps by an even
    share of a step, so that the quantisation of the first readings averages over the bin.
    With a seed the DCO, regulator and reference noise of the jitter runs are added.
    """
    if not -0.5 < change < 0.5:
        raise DriftError(f"a TDC step change of {change!r} is outside +-50%")
    state = calibration.calibrate(parameters, n, position)
    if state.cal_fail:
        raise DriftError(f"N = {n} at position {position}: calibration failed")
    carrier = n * parameters.ref_hz
    step_s = parameters.tdc_step_s
    first = SETTLE_CYCLES
    ramp_end = first + PHASE_STEPS * STEP_SPACING + RAMP_CYCLES
    second = ramp_end + RECOVER_CYCLES
    total = second + PHASE_STEPS * STEP_SPACING

    # Build the plant, with the noise of the jitter runs when seeded
    excess = jitter = None
    if seed is not None:
        rng = np.random.default_rng(seed)
        excess = noise.synthesize(lambda f: noise.dco_spectrum(parameters, f, carrier)
                                  + noise.regulator_spectrum(parameters, f), total + 1, parameters.ref_hz, rng)
        jitter = noise.synthesize(lambda f: noise.reference_spectrum(parameters, f, 1), total + 1,
                                  parameters.ref_hz, rng) / parameters.ref_hz
    offset = position * abs(parameters.fine_gain(state.band, calibration.FINE_MID))
    plant = Plant(parameters, n, state.band, state.preset, phase=0.37, offset_hz=offset, excess=excess,
                  jitter=jitter, words=False, skew_s=parameters.retimer_skew_s)
    tdc = loop.Tdc(step_s, state.period_preset / calibration.PERIOD_ONE * step_s)
    driver = calibration.Driver(plant, tdc)
    lock = loop.LockDetector()
    steps, readings, dropped = {}, {}, []

    # Step the DCO phase, ramp the TDC step and note the loop's state at each reading
    def before(k, driver):
        if k > first // 2 and not lock.locked:
            dropped.append(k)
        if first < k <= ramp_end - RAMP_CYCLES or second < k <= total:
            start = first if k <= ramp_end else second
            if (k - start) % STEP_SPACING == 0:
                index = (k - start) // STEP_SPACING - 1
                sign = 1 if index % 2 == 0 else -1
                size = sign * (step_size + (index // 2) / (PHASE_STEPS // 2)) * driver.tdc.step * carrier
                driver.plant.clean_phase += size
                steps[k] = size
        if ramp_end - RAMP_CYCLES < k <= ramp_end:
            driver.tdc.step = step_s * (1 + change * (k - ramp_end + RAMP_CYCLES) / RAMP_CYCLES)
        if k in (first, second):
            period = 1 / (driver.plant.frequency(driver.plant.code, driver.plant.time) * driver.tdc.step)
            readings[k] = (expected_gain(parameters, driver, state.gain_code), driver.tdc.estimate, period)
        return 0.0

    _, output = calibration.track(driver, n, state.band, state.preset, state.gain_code, total + STEP_WINDOW,
                                  dither=loop.Dither(), lock=lock, before=before)

    # Fit the gain to each group of steps
    results = []
    for start in (first, second):
        responses = []
        for k, size in steps.items():
            if start < k <= start + PHASE_STEPS * STEP_SPACING:
                base = float(np.mean(output[k - BASELINE:k]))
                responses.append((output[k:k + STEP_WINDOW] - base) / size)
        if len(responses) != PHASE_STEPS:
            raise DriftError(f"{len(responses)} phase steps were read, not {PHASE_STEPS}")
        gain = loop.fit_gain(responses, n, parameters.alpha, parameters.rho)
        results.append(Reading(gain, *readings[start]))
    return Result(n, change, results[0], results[1], len(dropped))
