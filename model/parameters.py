"""Measured loop parameters"""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BANDS = 64
FINE_CODES = 512
FINE_MID = 256

# Coarse LSB in fine LSBs, as the banks are drawn. The logic uses it only for its
# first guess of the fine preset, before it measures the local gain.
COARSE_WEIGHT = 290


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    corner: str
    band_mid_hz: list
    band_tables: dict
    tdc_step_s: float
    vreg_v: float
    vreg_dc_gain: float
    rejection_100mhz_db: float
    kvreg_hz_per_v: float
    dco_white_s2_per_s: float
    dco_flicker_s2: float
    isf_frequency_hz: float
    regulator_noise_hz: list
    regulator_noise_v: list
    ref_hz: float = 250e6
    ref_noise_dbc_hz: float = -150.0
    alpha: float = 5 / 32
    rho: float = 1 / 256
    phase_offset: float = 0.5
    retimer_skew_s: float = 0.0
    tdc_sample_delay_s: float = None
    retimer_decision_s: float = None
    vreg_response: dict = None
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.validate()

    def validate(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a non-empty name")
        mids = _numbers(self.band_mid_hz, "band_mid_hz")
        if mids.size != BANDS or np.any(mids <= 0):
            raise ParameterError(f"band_mid_hz needs {BANDS} positive frequencies")
        if not isinstance(self.band_tables, dict) or not self.band_tables:
            raise ParameterError("band_tables must map bands to (fine, Hz) points")
        tables = {}
        for band, points in self.band_tables.items():
            try:
                number = int(band)
            except (TypeError, ValueError):
                raise ParameterError(f"band {band!r} is not an integer") from None
            if not 0 <= number < BANDS:
                raise ParameterError(f"band {number} is outside 0 to {BANDS - 1}")
            array = _numbers(points, f"band {number} table", ndim=2)
            if array.shape[1] != 2 or array.shape[0] < 2:
                raise ParameterError(f"band {number} table needs at least two (fine, Hz) points")
            array = array[np.argsort(array[:, 0])]
            if np.any(np.diff(array[:, 0]) <= 0) or np.any(np.diff(array[:, 1]) >= 0):
                raise ParameterError(f"band {number} table must fall as the fine code rises")
            tables[number] = [[float(fine), float(hz)] for fine, hz in array]
        self.band_tables = tables
        self.__dict__.pop("_tables", None)
        self.band_mid_hz = [float(value) for value in mids]
        for name in ("tdc_step_s", "vreg_v", "isf_frequency_hz", "ref_hz", "alpha", "rho"):
            _positive(getattr(self, name), name)
        for name in ("vreg_dc_gain", "rejection_100mhz_db", "kvreg_hz_per_v", "ref_noise_dbc_hz",
                     "phase_offset", "retimer_skew_s"):
            _finite(getattr(self, name), name)
        for name in ("tdc_sample_delay_s", "retimer_decision_s"):
            if getattr(self, name) is not None:
                _finite(getattr(self, name), name)
        if self.vreg_response is not None:
            self.vreg_response = _response(self.vreg_response)
        self.__dict__.pop("_response", None)
        for name in ("dco_white_s2_per_s", "dco_flicker_s2"):
            if not _finite(getattr(self, name), name) >= 0:
                raise ParameterError(f"{name} must not be negative")
        freq = _numbers(self.regulator_noise_hz, "regulator_noise_hz")
        noise = _numbers(self.regulator_noise_v, "regulator_noise_v")
        if freq.size < 2 or freq.size != noise.size or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
            raise ParameterError("regulator noise needs rising frequencies with one density each")
        if np.any(noise < 0):
            raise ParameterError("regulator noise density must not be negative")

    # DCO

    def table(self, coarse):
        """(fine, period) points of a band, borrowing the period slope of the nearest measured band."""
        coarse = int(coarse)
        cache = self.__dict__.setdefault("_tables", {})
        if coarse not in cache:
            cache[coarse] = self._table(coarse)
        return cache[coarse]

    def _table(self, coarse):
        if coarse in self.band_tables:
            points = np.array(self.band_tables[coarse])
            return points[:, 0], 1 / points[:, 1]
        nearest = min(self.band_tables, key=lambda band: abs(band - coarse))
        points = np.array(self.band_tables[nearest])
        periods = 1 / points[:, 1]
        slope = (periods[-1] - periods[0]) / (points[-1, 0] - points[0, 0])
        mid = 1 / self.band_mid_hz[coarse]
        return np.array([0.0, FINE_CODES - 1.0]), mid + slope * (np.array([0.0, FINE_CODES - 1.0]) - FINE_MID)

    def frequency(self, coarse, fine):
        """DCO frequency in Hz, the period taken as piecewise linear in the fine code."""
        if not 0 <= coarse < BANDS:
            raise ParameterError(f"coarse code {coarse} is outside 0 to {BANDS - 1}")
        codes, periods = self.table(coarse)
        if fine < codes[0] or fine > codes[-1]:
            slope = (periods[-1] - periods[0]) / (codes[-1] - codes[0])
            edge = codes[0] if fine < codes[0] else codes[-1]
            base = periods[0] if fine < codes[0] else periods[-1]
            return float(1 / (base + slope * (fine - edge)))
        return float(1 / np.interp(fine, codes, periods))

    def fine_gain(self, coarse, fine, span=1.0):
        """Local fine gain in Hz per LSB, negative because the DCO slows as the code rises."""
        return (self.frequency(coarse, fine + span) - self.frequency(coarse, fine - span)) / (2 * span)

    # Supply

    def _response_fit(self):
        """Polynomials in the VREG offset of the measured code's period and period slope per LSB."""
        if self.vreg_response is None:
            raise ParameterError("the parameters hold no vreg_response, the model bench's run of the ring at "
                                 "VREG and VREG +/- 27 mV, which a supply drift is built from")
        if "_response" not in self.__dict__:
            offsets = np.array(self.vreg_response["offsets_v"])
            frequency = np.array(self.vreg_response["frequency_hz"])
            slope = -np.array(self.vreg_response["fine_step_hz"]) / frequency ** 2
            degree = min(2, offsets.size - 1)
            self.__dict__["_response"] = (np.polyfit(offsets, 1 / frequency, degree),
                                          np.polyfit(offsets, slope, degree), offsets.min(), offsets.max())
        return self.__dict__["_response"]

    def _response_at(self, offset_v):
        period_fit, slope_fit, low, high = self._response_fit()
        offset_v = float(offset_v)
        if not low - 1e-6 <= offset_v <= high + 1e-6:
            raise ParameterError(f"VREG offset {offset_v * 1e3:.2f} mV lies outside the measured "
                                 f"{low * 1e3:.1f} to {high * 1e3:.1f} mV")
        return (float(np.polyval(period_fit, offset_v)), float(np.polyval(slope_fit, offset_v)),
                float(np.polyval(period_fit, 0.0)), float(np.polyval(slope_fit, 0.0)))

    def vreg_period(self, period_s, offset_v):
        """Period of a code at a VREG offset (V) from its period at the measured VREG.

        The measured code's period and its period per fine LSB at the offset carry every
        code along: the code's distance in period from the measured one scales as the
        period per LSB does. When both scale alike, a VREG change scales the ring.
        """
        period, slope, period_0, slope_0 = self._response_at(offset_v)
        return period + (float(period_s) - period_0) * slope / slope_0

    def nominal_period(self, period_s, offset_v):
        """Period at the measured VREG of a code whose period at the VREG offset is period_s."""
        period, slope, period_0, slope_0 = self._response_at(offset_v)
        return period_0 + (float(period_s) - period) * slope_0 / slope

    # Noise

    def dco_noise(self, offset_hz, carrier_hz):
        """Free-running DCO phase noise L(f) in rad^2/Hz at a carrier, from the stage's white and flicker parts."""
        f = np.asarray(offset_hz, dtype=float)
        return carrier_hz ** 2 * (self.dco_white_s2_per_s / f ** 2 + self.dco_flicker_s2 / (2 * f ** 3))

    def regulator_noise(self, offset_hz):
        """VREG noise density in V^2/Hz, one-sided, interpolated on log axes and held flat beyond the run."""
        f = np.clip(np.asarray(offset_hz, dtype=float), self.regulator_noise_hz[0], self.regulator_noise_hz[-1])
        density = np.interp(np.log10(f), np.log10(self.regulator_noise_hz),
                            np.log10(np.maximum(self.regulator_noise_v, 1e-30)))
        return (10 ** density) ** 2

    # Files

    def to_json(self, path=None):
        data = {name: getattr(self, name) for name in self.__dataclass_fields__}
        data["band_tables"] = {str(band): points for band, points in self.band_tables.items()}
        text = json.dumps(data, indent=1, sort_keys=True)
        if path is not None:
            Path(path).write_text(text + "\n")
        return text

    @classmethod
    def from_json(cls, source):
        """Parameters from a JSON file path or a JSON string."""
        if isinstance(source, Path) or (isinstance(source, str) and not source.lstrip().startswith("{")):
            path = Path(source)
            if not path.exists():
                raise ParameterError(f"parameter file {path} does not exist")
            source = path.read_text()
        try:
            data = json.loads(source)
        except json.JSONDecodeError as error:
            raise ParameterError(f"parameter file is not valid JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError("parameter file does not hold an object")
        known = set(cls.__dataclass_fields__)
        unknown = set(data) - known
        if unknown:
            raise ParameterError(f"unknown parameter(s): {', '.join(sorted(unknown))}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(str(error)) from None


def _response(response):
    """A checked copy of the VREG response: code, span, offsets (V) with 0 among them, and the
    frequency and fine step at each offset."""
    if not isinstance(response, dict):
        raise ParameterError("vreg_response must map code, span, offsets_v, frequency_hz and fine_step_hz")
    names = {"code", "span", "offsets_v", "frequency_hz", "fine_step_hz"}
    if set(response) != names:
        raise ParameterError(f"vreg_response needs exactly {', '.join(sorted(names))}")
    code = _numbers(response["code"], "vreg_response code")
    if code.size != 2 or not np.all(code == np.round(code)):
        raise ParameterError("vreg_response code must be a (coarse, fine) pair")
    span = _positive(response["span"], "vreg_response span")
    offsets = _numbers(response["offsets_v"], "vreg_response offsets_v")
    frequency = _numbers(response["frequency_hz"], "vreg_response frequency_hz")
    steps = _numbers(response["fine_step_hz"], "vreg_response fine_step_hz")
    if not offsets.size == frequency.size == steps.size or offsets.size < 2:
        raise ParameterError("vreg_response needs a frequency and a fine step at each of two or more offsets")
    if np.any(np.diff(offsets) <= 0) or not np.any(offsets == 0.0):
        raise ParameterError("vreg_response offsets must rise and hold 0")
    if np.any(frequency <= 0) or np.any(steps >= 0):
        raise ParameterError("vreg_response needs positive frequencies and fine steps that slow the ring")
    return {"code": [int(value) for value in code], "span": span, "offsets_v": [float(v) for v in offsets],
            "frequency_hz": [float(v) for v in frequency], "fine_step_hz": [float(v) for v in steps]}


def _numbers(values, name, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not numeric") from None
    if array.ndim != ndim or array.size == 0:
        raise ParameterError(f"{name} has the wrong shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not finite")
    return array


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(value, name):
    if not _finite(value, name) > 0:
        raise ParameterError(f"{name} must be positive, got {value!r}")
    return float(value)
