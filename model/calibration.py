"""Start-up sequence in the model"""
import math
from dataclasses import dataclass, field

import numpy as np

from basalt_tick import measure

from . import loop
from .parameters import FINE_CODES, FINE_MID
from .plant import Plant

COARSE_BITS = 6
RESET_CYCLES = 10
TRIAL_WAIT = 6
TRIAL_CYCLES = 16
METER_TRAINING = 4
GAIN_OFFSET = 32
GAIN_CYCLES = 32
FIRST_CYCLES = 2
DIVIDE_CYCLES = 19
START_CYCLES = 4
LOCK_HOLD = 32
ACQUIRE_LIMIT = 1500
ACQUIRE_ATTEMPTS = 4
DEFAULT_PERIOD_STEPS = 40
NOMINAL_GAIN = 16000
PHASE_ONE = 4096
ERROR_LIMIT = 2 ** 20 - 1
OFFSET_LIMIT = 2047
GAIN_SATURATED = 0xFFFF
LEAST_DIFFERENCE = 2049
PERIOD_ONE = 256
PERIOD_LOW = 8 * PERIOD_ONE
PERIOD_HIGH = 128 * PERIOD_ONE - 1


class CalibrationError(RuntimeError):
    pass


class Jumps:
    """One-cycle correction of measured phases against the last increment, as the logic makes it.

    The first `train` increments are taken as they come, and their mean becomes the
    reference. A skewed retimer only ever adds the same one cycle to a phase, so the
    span of four increments is off by one cycle at most and their mean by a quarter.
    Each later increment that differs from the one before by more than half a cycle
    is moved by one cycle, and the phase is carried on from the corrected increments.
    """

    def __init__(self, train=1):
        self.train = train
        self.training = []
        self.previous = None
        self.increment = None
        self.count = 0

    def __call__(self, phase):
        if self.previous is None:
            self.previous = phase
            return phase
        increment = phase - self.previous
        if len(self.training) < self.train:
            self.training.append(increment)
            self.previous = phase
            if len(self.training) == self.train:
                self.increment = sum(self.training) / self.train
            return phase
        change = increment - self.increment
        if change > 0.5:
            increment -= 1
            self.count += 1
        elif change < -0.5:
            increment += 1
            self.count += 1
        self.previous += increment
        self.increment = increment
        return self.previous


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
        return sample.counted + self.tdc.read(sample.since_rise_s, sample.period_s)

    def measure(self, code, wait, cycles, periods=None):
        """Phase advance over cycles reference periods at code, after wait cycles, in 2^-12 cycle.

        As in the logic's phase meter, the advance is the difference of the sums of the
        later and the earlier half of the phases, scaled to the whole window, so that the
        TDC's quantisation averages while the phase ramps through its steps. periods
        collects the period estimate at each summed sample, in 1/256 step.
        """
        # Train the jump correction on the last four waiting samples and the start
        jumps = Jumps(METER_TRAINING)
        for k in range(wait):
            sample = self.cycle(code)
            if k >= wait - METER_TRAINING:
                jumps(self.phase(sample))
        start = jumps(self.phase(self.cycle(code)))
        half = cycles // 2
        total = 0
        for k in range(cycles):
            phase = round((jumps(self.phase(self.cycle(code))) - start) * PHASE_ONE)
            total += phase if k >= half else -phase
            if periods is not None:
                periods.append(round(self.tdc.estimate * PERIOD_ONE))
        shift = int(math.log2(half * half // cycles))
        return (total + (1 << (shift - 1))) >> shift


@dataclass
class Result:
    """Outcome of a calibration. cal_fail marks one that ended in FAIL, and acq_fail one that
    ended there after four failed acquisitions rather than for want of a band."""

    n: int
    band: int
    preset: int
    gain_code: int
    kdco_hz: float
    cal_fail: bool
    acq_fail: bool = False
    lock_cycle: int = None
    lock_us: float = None
    cycles: int = 0
    trials: dict = field(default_factory=dict)
    phe: np.ndarray = None
    output_phase: np.ndarray = None
    gain_error: float = None
    eps_error_steps: float = None
    period_estimate_error: float = None
    period_preset: int = None


def band_search(driver, n, fine=FINE_MID):
    """Binary search over the coarse bits, then the adjacent band, keeping the nearer mid frequency.

    Returns the band, the trials' phase advances and whether the target lies beyond the
    fine rail of an end band.
    """
    target = n * TRIAL_CYCLES * PHASE_ONE
    measured = {}
    band = 0
    for bit in reversed(range(COARSE_BITS)):
        trial = band | (1 << bit)
        measured[trial] = driver.measure((trial, fine), TRIAL_WAIT, TRIAL_CYCLES)
        if measured[trial] > target:
            band = trial

    # Try the neighbour that the last bit did not measure, or the result again
    adjacent = band + 1 if band % 2 and band != 2 ** COARSE_BITS - 1 else band
    measured[adjacent] = driver.measure((adjacent, fine), TRIAL_WAIT, TRIAL_CYCLES)
    faster = [b for b in measured if measured[b] > target]
    slower = [b for b in measured if measured[b] <= target]

    # Check the end band's fine rail when no band lies on one side of the target
    if not faster or not slower:
        end, rail = (2 ** COARSE_BITS - 1, FINE_CODES - 1) if faster else (0, 0)
        reached = driver.measure((end, rail), TRIAL_WAIT, TRIAL_CYCLES)
        fail = reached > target if faster else reached < target
        return end, measured, fail
    fast, slow = max(faster), min(slower)
    chosen = fast if measured[fast] - target <= target - measured[slow] else slow
    return chosen, measured, False


def offset_code(error, gain, shift):
    """Error times a U12.4 gain, rounded to a code offset and limited as the logic does."""
    return min(max((error * gain + (1 << (shift - 1))) >> shift, -OFFSET_LIMIT), OFFSET_LIMIT)


def limit_error(measured, target):
    return min(max(measured - target, -ERROR_LIMIT), ERROR_LIMIT)


def scale_period(average, error, n):
    """Period estimate in 1/256 step at the target, from one at a frequency error over 32 cycles.

    error is the phase advance over the target's in 2^-12 cycle, so the frequency is
    1 + error / (N 2^17) times the target's.
    """
    scaled = min(max((error * average) >> 15, -ERROR_LIMIT), ERROR_LIMIT)
    reciprocal = round(2 ** 18 / n)
    return min(max(average + ((scaled * reciprocal + (1 << 19)) >> 20), PERIOD_LOW), PERIOD_HIGH)


def gain_normalisation(driver, n, band, measured, nominal=NOMINAL_GAIN):
    """NORM_GAIN, the fine preset and the period preset, in the logic's arithmetic.

    Returns the preset, NORM_GAIN, the fine gain in Hz per LSB, the period preset in
    1/256 step and whether calibration failed.
    """
    ref_hz = driver.plant.parameters.ref_hz

    # Estimate the first code from the band's trial and the nominal gain
    code = offset_code(limit_error(measured[band], n * TRIAL_CYCLES * PHASE_ONE), nominal, 20)
    first = min(max(FINE_MID + code, GAIN_OFFSET), FINE_CODES - 1 - GAIN_OFFSET)
    for _ in range(FIRST_CYCLES):
        driver.cycle((band, FINE_MID))

    # Measure at the first code +32 and -32
    periods = []
    slow = driver.measure((band, first + GAIN_OFFSET), TRIAL_WAIT, GAIN_CYCLES, periods)
    fast = driver.measure((band, first - GAIN_OFFSET), TRIAL_WAIT, GAIN_CYCLES, periods)
    difference = fast - slow
    for _ in range(DIVIDE_CYCLES):
        driver.cycle((band, first))
    if difference < LEAST_DIFFERENCE:
        return first, GAIN_SATURATED, 0.0, DEFAULT_PERIOD_STEPS * PERIOD_ONE, True
    gain = (2048 << 16) // difference
    kdco = -difference / PHASE_ONE / GAIN_CYCLES * ref_hz / (2 * GAIN_OFFSET)

    # Move the preset by the error at the first code
    error = limit_error((slow + fast) >> 1, n * GAIN_CYCLES * PHASE_ONE)
    preset = min(max(first + offset_code(error, gain, 21), 0), FINE_CODES - 1)

    # Scale the mean period estimate from the trials' mean frequency to the target
    average = (sum(periods) + len(periods) // 2) // len(periods)
    period = scale_period(average, error, n)

    # Measure both neighbours for the band steps, which the loop uses only in tracking
    for neighbour in (band + 1, band - 1):
        if 0 <= neighbour <= 2 ** COARSE_BITS - 1:
            driver.measure((neighbour, FINE_MID), TRIAL_WAIT, TRIAL_CYCLES)
    for _ in range(START_CYCLES):
        driver.cycle((band, preset))
    return preset, gain, kdco, period, False


def wrap(value):
    return (value + 0.5) % 1.0 - 0.5


def track(driver, n, band, preset, gain_code, cycles, quantise=True, hold=None, step_cycles=None,
          first_error=None, dither=None, lock=None, before=None):
    """PI tracking from an aligned first sample, for cycles samples or until hold samples under one step.

    Returns PHE as the logic forms it and the output phase from the DCO's true phase
    against an ideal clock at N fREF, both in cycles. Without first_error the first
    sample is aligned to PHASE_OFFSET, as in acquisition. With a dither, PHASE_OFFSET
    carries it, scaled by the period estimate, on every sample after the lock detector
    has risen. The filter and the lock detector see the dithered error, while the PHE
    returned and the hold count are the error against the undithered offset, which is
    the loop's own phase error. before(k, driver) is called ahead of sample k, for
    drifts and steps, and may return a phase in cycles to add to the reference from
    then on.
    """
    parameters = driver.plant.parameters
    pi = loop.Filter(gain_code, preset, parameters.alpha, parameters.rho, quantise=quantise)
    jumps = Jumps()
    if dither is not None and lock is None:
        lock = loop.LockDetector()
    sample = driver.cycle((band, preset))
    measured = jumps(driver.phase(sample))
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
        offset = dither() / driver.tdc.estimate if dither is not None and lock.locked else 0.0
        if lock is not None:
            lock((error + offset) * driver.tdc.estimate)
        phe.append(error)
        output.append(driver.plant.clean_phase - origin - n * (driver.plant.time - start_time) * parameters.ref_hz
                      + driver.plant.noise(driver.plant.excess, driver.plant.cycle))
        code = pi.update(error + offset)
        if hold is not None:
            run = run + 1 if abs(error) < step_cycles else 0
            if run == hold:
                break
        if before is not None:
            reference += before(k + 1, driver) or 0.0
        sample = driver.cycle((band, code))
        measured = jumps(driver.phase(sample))
        reference += n
    return np.array(phe), np.array(output)


def respond(parameters, n, band, preset, gain_code, first_error, cycles, quantise=True, phase=0.5):
    """Loop response from preset codes and a phase error, for comparison with a run on other parameters.

    The DCO starts with its CKV edge half a period after FREF and the period estimate
    preset, as in the settling run.
    """
    plant = Plant(parameters, n, band, preset, phase=phase, words=False, skew_s=parameters.retimer_skew_s)
    tdc = loop.Tdc(parameters.tdc_step_s, 1 / parameters.frequency(band, preset), quantise=quantise)
    driver = Driver(plant, tdc)
    phe, output = track(driver, n, band, preset, gain_code, cycles, quantise, first_error=first_error)
    return loop.Trace(phe, output)


def calibrate(parameters, n, position=0.0, phase=0.37, quantise=True, dither=True):
    """Reset, band search, gain normalisation and acquisition, with the time to lock.

    position shifts every band by that share of the local fine step, which puts the
    target at a different place between two fine codes.
    """
    target = n * parameters.ref_hz
    band_guess = int(np.argmin(np.abs(np.array(parameters.band_mid_hz) - target)))
    offset = position * abs(parameters.fine_gain(band_guess, FINE_MID))
    plant = Plant(parameters, n, 32, FINE_MID, phase=phase, offset_hz=offset, words=False,
                  skew_s=parameters.retimer_skew_s)
    tdc = loop.Tdc(parameters.tdc_step_s, DEFAULT_PERIOD_STEPS * parameters.tdc_step_s, quantise=quantise,
                   hold=True)
    driver = Driver(plant, tdc)
    for _ in range(RESET_CYCLES):
        driver.cycle((32, FINE_MID))

    # Start again from band search after a failed acquisition, and stop after four
    for _ in range(ACQUIRE_ATTEMPTS):
        result, failed = acquire(driver, tdc, n, quantise, dither)
        if not failed:
            return result
        tdc.hold = True
    result.cal_fail = result.acq_fail = True
    return result


def acquire(driver, tdc, n, quantise, dither=True):
    """Band search, gain normalisation and acquisition from the driver's present state.

    Returns the result and whether the acquisition failed, by a gain too small to normalise
    or by no lock within ACQUIRE_LIMIT cycles. A band that does not reach the target is a
    calibration failure and not a failed acquisition.
    """
    parameters = driver.plant.parameters
    target = n * parameters.ref_hz
    band, trials, fail = band_search(driver, n)
    if fail:
        return Result(n, band, FINE_MID, GAIN_SATURATED, 0.0, True, trials=trials), False
    preset, gain_code, kdco, period, fail = gain_normalisation(driver, n, band, trials)
    result = Result(n, band, preset, gain_code, kdco, False, trials=trials, period_preset=period)
    if fail:
        return result, True

    # Restart the decoder from the period preset
    tdc.estimate = period / PERIOD_ONE
    tdc.seeded = True
    tdc.hold = False

    # Acquire until |PHE| holds under one TDC step
    step_cycles = parameters.tdc_step_s * target
    before = driver.cycles
    phe, output = track(driver, n, band, preset, gain_code, ACQUIRE_LIMIT, quantise, LOCK_HOLD, step_cycles,
                        dither=loop.Dither() if dither else None)
    first = measure.settled(phe, step_cycles, LOCK_HOLD)
    local = abs(parameters.fine_gain(band, preset)) * gain_code / loop.GAIN_ONE / parameters.ref_hz
    result.gain_error = local / (tdc.estimate * parameters.tdc_step_s * target)
    result.period_estimate_error = tdc.estimate * parameters.tdc_step_s * target - 1
    result.phe, result.output_phase = phe, output
    last = driver.last
    result.eps_error_steps = (wrap(last.since_rise_s / last.period_s - parameters.phase_offset)
                              * last.period_s / parameters.tdc_step_s)
    result.cycles = driver.cycles
    if first is None:
        return result, True
    result.lock_cycle = before + first + 1
    result.lock_us = result.lock_cycle / parameters.ref_hz * 1e6
    return result, False
