"""Phase noise and random jitter"""
import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from . import calibration, loop
from .plant import Plant

BAND = (1e4, 1e8)
STAGES = 3
RUN_CYCLES = 2 ** 16
SETTLE_CYCLES = 3000
SEGMENT = 2 ** 15


class NoiseError(ValueError):
    pass


def dco_coefficients(phases, sensitivity, white, flicker, stages=STAGES):
    """Timing diffusion of the ring from its impulse sensitivity and the stage's noise over the cycle.

    phases (cycles) and sensitivity (s/C) come from the charge kicks, white (A^2/Hz)
    and flicker (A^2, the density times frequency) from .noise at evenly spaced bias
    points of one cycle. Returns (white, flicker): the timing error's variance grows
    by white s^2 a second, and its rate has a one-sided density of flicker / f. Each
    stage's noise is taken as independent and alike.
    """
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if phases.size < 8 or phases.size != sensitivity.size:
        raise NoiseError("the ISF needs at least 8 kicks, each with a phase and a sensitivity")
    if white.size < 4 or white.size != flicker.size:
        raise NoiseError("the stage noise needs at least 4 bias points of white and flicker parts")
    for name, values in (("phases", phases), ("sensitivity", sensitivity), ("white", white), ("flicker", flicker)):
        if not np.all(np.isfinite(values)):
            raise NoiseError(f"{name} holds a value that is not finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("noise densities must not be negative")
    order = np.argsort(phases % 1.0)
    grid = np.arange(white.size) / white.size
    h = np.interp(grid, phases[order] % 1.0, sensitivity[order], period=1.0)
    return (stages * float(np.mean(h ** 2 * white)) / 2,
            stages * float(np.mean(h * np.sqrt(flicker))) ** 2)


def isf_rms(sensitivity):
    return float(np.sqrt(np.mean(np.asarray(sensitivity, dtype=float) ** 2)))


# One-sided spectra in output cycles^2/Hz

def dco_spectrum(parameters, freq, carrier):
    return 2 * parameters.dco_noise(freq, carrier) / (4 * math.pi ** 2)


def regulator_spectrum(parameters, freq):
    freq = np.asarray(freq, dtype=float)
    return parameters.kvreg_hz_per_v ** 2 * parameters.regulator_noise(freq) / (2 * math.pi * freq) ** 2


def reference_spectrum(parameters, freq, n):
    level = 2 * 10 ** (parameters.ref_noise_dbc_hz / 10) / (4 * math.pi ** 2)
    return n ** 2 * level * np.ones_like(np.asarray(freq, dtype=float))


def tdc_spectrum(parameters, freq, carrier):
    variance = (parameters.tdc_step_s * carrier) ** 2 / 12
    return 2 * variance / parameters.ref_hz * np.ones_like(np.asarray(freq, dtype=float))


def dither_spectrum(parameters, freq, carrier, amplitude=loop.DITHER_AMPLITUDE):
    """PHASE_OFFSET dither, amplitude times the first difference of random signs, in TDC steps."""
    freq = np.asarray(freq, dtype=float)
    shaping = 4 * np.sin(math.pi * freq / parameters.ref_hz) ** 2
    return 2 * (amplitude * parameters.tdc_step_s * carrier) ** 2 * shaping / parameters.ref_hz


@dataclass
class Linear:
    freq: np.ndarray
    parts: dict
    total: np.ndarray
    rms_s: float


def linear(parameters, n, gain=1.0, points=400, dither=True):
    """Output phase noise by source through the loop's transfers, and its integral over BAND."""
    carrier = n * parameters.ref_hz
    freq = np.geomspace(BAND[0], BAND[1], points)
    closed = loop.closed_loop(freq, n, gain=gain, ref_hz=parameters.ref_hz, alpha=parameters.alpha,
                              rho=parameters.rho)
    low, high = np.abs(closed) ** 2, np.abs(1 - closed) ** 2
    parts = {"DCO": dco_spectrum(parameters, freq, carrier) * high,
             "regulator": regulator_spectrum(parameters, freq) * high,
             "reference": reference_spectrum(parameters, freq, n) * low,
             "TDC quantisation": tdc_spectrum(parameters, freq, carrier) * low}
    if dither:
        parts["dither"] = dither_spectrum(parameters, freq, carrier) * low
    total = sum(parts.values())
    return Linear(freq, parts, total, integrate(freq, total) / carrier)


def integrate(freq, density, band=BAND):
    """rms in the density's unit from a one-sided density, trapezoidal over band.

    The density is interpolated to the band's ends, which must lie inside the data.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size != density.size or freq.size < 2:
        raise NoiseError("frequency and density need the same length, at least 2")
    if not np.all(np.isfinite(density)) or np.any(np.diff(freq) <= 0):
        raise NoiseError("the density is not finite or its frequencies do not rise")
    if freq[0] > band[0] or freq[-1] < band[1]:
        raise NoiseError(f"the data ({freq[0]:g} to {freq[-1]:g} Hz) do not cover {band[0]:g} to {band[1]:g} Hz")
    inside = (freq > band[0]) & (freq < band[1])
    grid = np.concatenate(([band[0]], freq[inside], [band[1]]))
    values = np.interp(grid, freq, density)
    return float(np.sqrt(np.trapezoid(values, grid)))


def synthesize(density, count, rate, rng):
    """A real sequence whose one-sided density is density(f), by random spectral lines."""
    freq = np.fft.rfftfreq(count, 1 / rate)
    lines = np.zeros(freq.size, dtype=complex)
    level = np.sqrt(np.asarray(density(freq[1:]), dtype=float) * count * rate / 2)
    lines[1:] = level * (rng.standard_normal(freq.size - 1) + 1j * rng.standard_normal(freq.size - 1)) / math.sqrt(2)
    if count % 2 == 0:
        lines[-1] = lines[-1].real * math.sqrt(2)
    return np.fft.irfft(lines, count)


def spectrum(phase, rate, segment=SEGMENT):
    """One-sided density of a phase sequence by Welch's method with a Hann window."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 16 or not np.all(np.isfinite(phase)):
        raise NoiseError("the phase sequence is too short or not finite")
    return signal.welch(phase, fs=rate, window="hann", nperseg=min(segment, phase.size), detrend="constant")


@dataclass
class Run:
    n: int
    position: float
    quantise: bool
    rms_s: float
    freq: np.ndarray
    density: np.ndarray


def time_domain(parameters, n, position, quantise, seed, cycles=RUN_CYCLES, settle=SETTLE_CYCLES, dither=True):
    """Calibrate, then track with the DCO, regulator and reference noise, and integrate the output phase.

    With the quantisers, PHASE_OFFSET carries the logic's dither once the lock detector
    has risen, unless dither is False.
    """
    carrier = n * parameters.ref_hz
    state = calibration.calibrate(parameters, n, position)
    if state.cal_fail:
        raise NoiseError(f"N = {n} at position {position}: calibration failed")
    rng = np.random.default_rng(seed)
    total = cycles + settle + 1
    free = synthesize(lambda f: dco_spectrum(parameters, f, carrier) + regulator_spectrum(parameters, f),
                      total, parameters.ref_hz, rng)
    reference = synthesize(lambda f: reference_spectrum(parameters, f, 1), total, parameters.ref_hz, rng)
    offset = position * abs(parameters.fine_gain(state.band, calibration.FINE_MID))
    plant = Plant(parameters, n, state.band, state.preset, phase=0.37, offset_hz=offset,
                  excess=free, jitter=reference / parameters.ref_hz, words=False,
                  skew_s=parameters.retimer_skew_s)
    period = 1 / parameters.frequency(state.band, state.preset)
    tdc = loop.Tdc(parameters.tdc_step_s, period, quantise=quantise)
    driver = calibration.Driver(plant, tdc)
    _, output = calibration.track(driver, n, state.band, state.preset, state.gain_code, total - 1, quantise,
                                  dither=loop.Dither() if dither and quantise else None)
    freq, density = spectrum(output[settle:], parameters.ref_hz)
    return Run(n, position, quantise, integrate(freq, density) / carrier, freq, density)


def plot(path, parts, freq, title, measured=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    for name, density in parts.items():
        axis.semilogx(freq, 10 * np.log10(np.maximum(density, 1e-30) * (2 * math.pi) ** 2 / 2), label=name)
    if measured is not None:
        run_freq, run_density = measured
        inside = (run_freq >= BAND[0]) & (run_freq <= BAND[1])
        axis.semilogx(run_freq[inside], 10 * np.log10(run_density[inside] * (2 * math.pi) ** 2 / 2),
                      color="0.6", linewidth=0.6, label="time-domain run, all sources")
    axis.set_xlim(BAND)
    axis.set_ylim(-170, -70)
    axis.set_xlabel("Offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
