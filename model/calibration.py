"""Start-up sequence in the model"""
import math
from dataclasses import dataclass, field

import numpy as np

from basalt_tick import measure

from . import loop
from .parameters import COARSE_WEIGHT, FINE_CODES, FINE_MID
from .plant import Plant

COARSE_BITS = 6
RESET_CYCLES = 2
TRIAL_WAIT = 2
TRIAL_CYCLES = 16
GAIN_OFFSET = 32
GAIN_CYCLES = 32
LOCK_HOLD = 32
ACQUIRE_LIMIT = 1500
DEFAULT_PERIOD_STEPS = 40


class CalibrationError(RuntimeError):
    pass


class Driver:
    """Plant, TDC decoder and code register, one reference cycle a call.

    A code chosen after a sample is registered on the next CKR, so the plant gets
    the code chosen one cycle earlier.
    """

    def __init__(self, plant, tdc):
        self.plant = plant
        self.tdc = tdc
        self.registered = plant.code
        self.cycles = 0
        self.last = plant.sample()

    def cycle(self, code):
        sample = self.plant.step(*self.registered)
        self.registered = code
        self.cycles += 1
        self.last = sample
        return sample

    def phase(self, sample=None):
        """Measured phase PHV - eps as an unwrapped count, with the TDC's quantisation."""
        sample = sample or self.last
        return sample.count + self.tdc.read(sample.since_rise_s, sample.period_s)

    def measure(self, code, wait, cycles):
        """Phase advance over cycles reference periods at code, after wait cycles."""
        for _ in range(wait):
            self.cycle(code)
        start = self.phase(self.cycle(code))
        for _ in range(cycles):
            self.cycle(code)
        return self.phase() - start


@dataclass
class Result:
    n: int
    band: int
    preset: int
    gain_code: int
    kdco_hz: float
    cal_fail: bool
    lock_cycle: int = None
    lock_us: float = None
    cycles: int = 0
    trials: dict = field(default_factory=dict)
    phe: np.ndarray = None
    output_phase: np.ndarray = None
    gain_error: float = None
    eps_error_steps: float = None
    period_estimate_error: float = None


def band_search(driver, n, fine=FINE_MID):
    """Binary search over the coarse bits, then the adjacent band, keeping the nearer mid frequency."""
    target = n * TRIAL_CYCLES
    measured = {}
    band = 0
    for bit in reversed(range(COARSE_BITS)):
        trial = band | (1 << bit)
        measured[trial] = driver.measure((trial, fine), TRIAL_WAIT, TRIAL_CYCLES)
        if measured[trial] > target:
            band = trial
    for candidate in (band, band + 1):
        if candidate <= 2 ** COARSE_BITS - 1 and candidate not in measured:
            measured[candidate] = driver.measure((candidate, fine), TRIAL_WAIT, TRIAL_CYCLES)
    candidates = [b for b in (band, band + 1) if b in measured]
    chosen = min(candidates, key=lambda b: abs(measured[b] - target))
    return chosen, measured


def gain_normalisation(driver, n, band, measured):
    """Local fine gain at the first preset guess, NORM_GAIN and the fine preset."""
    ref_hz = driver.plant.parameters.ref_hz
    target = n * ref_hz
    here = measured[band] / TRIAL_CYCLES * ref_hz
    neighbour = band + 1 if band + 1 in measured else band - 1
    if neighbour not in measured:
        raise CalibrationError(f"no neighbour of band {band} was measured")
    there = measured[neighbour] / TRIAL_CYCLES * ref_hz
    period_step = abs(1 / there - 1 / here) / COARSE_WEIGHT
    guess = FINE_MID + (1 / target - 1 / here) / period_step
    guess = int(round(min(max(guess, GAIN_OFFSET), FINE_CODES - 1 - GAIN_OFFSET)))

    low = driver.measure((band, guess - GAIN_OFFSET), TRIAL_WAIT, GAIN_CYCLES) / GAIN_CYCLES * ref_hz
    high = driver.measure((band, guess + GAIN_OFFSET), TRIAL_WAIT, GAIN_CYCLES) / GAIN_CYCLES * ref_hz
    kdco = (high - low) / (2 * GAIN_OFFSET)
    if not kdco < 0:
        raise CalibrationError(f"measured fine gain {kdco:.4g} Hz per LSB is not negative")
    preset = guess + (target - (low + high) / 2) / kdco
    fail = not 0 <= preset <= FINE_CODES - 1
    return int(round(min(max(preset, 0), FINE_CODES - 1))), loop.gain_code(kdco, ref_hz), kdco, fail


def wrap(value):
    return (value + 0.5) % 1.0 - 0.5


def track(driver, n, band, preset, gain_code, cycles, quantise=True, hold=None, step_cycles=None,
          first_error=None):
    """PI tracking from an aligned first sample, for cycles samples or until hold samples under one step.

    Returns PHE as the logic forms it and the output phase from the DCO's true phase
    against an ideal clock at N fREF, both in cycles. Without first_error the first
    sample is aligned to PHASE_OFFSET, as in acquisition.
    """
    parameters = driver.plant.parameters
    pi = loop.Filter(gain_code, preset, parameters.alpha, parameters.rho, quantise=quantise)
    sample = driver.cycle((band, preset))
    measured = driver.phase(sample)
    if first_error is None:
        first_error = wrap(parameters.phase_offset - (measured - math.floor(measured)))
    reference = measured + first_error
    clean = sample.phase - sample.count
    origin = driver.plant.clean_phase - clean
    start_time = driver.plant.time
    phe, output = [], []
    code = preset
    run = 0
    for k in range(cycles):
        error = reference - measured
        phe.append(error)
        output.append(driver.plant.clean_phase - origin - n * (driver.plant.time - start_time) * parameters.ref_hz
                      + driver.plant.noise(driver.plant.excess, driver.plant.cycle))
        code = pi.update(error)
        if hold is not None:
            run = run + 1 if abs(error) < step_cycles else 0
            if run == hold:
                break
        sample = driver.cycle((band, code))
        measured = driver.phase(sample)
        reference += n
    return np.array(phe), np.array(output)


def respond(parameters, n, band, preset, gain_code, first_error, cycles, quantise=True, phase=0.5):
    """Loop response from preset codes and a phase error, for comparison with a run on other parameters.

    The DCO starts with its CKV edge half a period after FREF and the period estimate
    preset, as in the settling run.
    """
    plant = Plant(parameters, n, band, preset, phase=phase, words=False)
    tdc = loop.Tdc(parameters.tdc_step_s, 1 / parameters.frequency(band, preset), quantise=quantise)
    driver = Driver(plant, tdc)
    phe, output = track(driver, n, band, preset, gain_code, cycles, quantise, first_error=first_error)
    return loop.Trace(phe, output)


def calibrate(parameters, n, position=0.0, phase=0.37, quantise=True):
    """Reset, band search, gain normalisation and acquisition, with the time to lock.

    position shifts every band by that share of the local fine step, which puts the
    target at a different place between two fine codes.
    """
    target = n * parameters.ref_hz
    band_guess = int(np.argmin(np.abs(np.array(parameters.band_mid_hz) - target)))
    offset = position * abs(parameters.fine_gain(band_guess, FINE_MID))
    plant = Plant(parameters, n, 32, FINE_MID, phase=phase, offset_hz=offset, words=False)
    tdc = loop.Tdc(parameters.tdc_step_s, DEFAULT_PERIOD_STEPS * parameters.tdc_step_s, quantise=quantise,
                   seeded=False)
    driver = Driver(plant, tdc)
    for _ in range(RESET_CYCLES):
        driver.cycle((32, FINE_MID))

    band, trials = band_search(driver, n)
    preset, gain_code, kdco, fail = gain_normalisation(driver, n, band, trials)
    result = Result(n, band, preset, gain_code, kdco, fail, trials=trials)
    if fail:
        return result

    # Acquire until |PHE| holds under one TDC step
    step_cycles = parameters.tdc_step_s * target
    before = driver.cycles
    phe, output = track(driver, n, band, preset, gain_code, ACQUIRE_LIMIT, quantise, LOCK_HOLD, step_cycles)
    first = measure.settled(phe, step_cycles, LOCK_HOLD)
    local = abs(parameters.fine_gain(band, preset)) * gain_code / loop.GAIN_ONE / parameters.ref_hz
    result.gain_error = local / (tdc.estimate * parameters.tdc_step_s * target)
    result.period_estimate_error = tdc.estimate * parameters.tdc_step_s * target - 1
    result.phe, result.output_phase = phe, output
    last = driver.last
    result.eps_error_steps = (wrap(last.since_rise_s / last.period_s - parameters.phase_offset)
                              * last.period_s / parameters.tdc_step_s)
    result.cycles = driver.cycles
    if first is not None:
        result.lock_cycle = before + first + 1
        result.lock_us = result.lock_cycle / parameters.ref_hz * 1e6
    return result
