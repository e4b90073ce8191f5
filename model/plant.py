"""Reference-cycle plant"""
import math
from dataclasses import dataclass

from .loop import NT

COUNT_MOD = 64

# Retimer decision and TDC sampling instant after FREF at the reference buffer's output,
# for parameter files made before the model bench measured both
# The retimer's is midway between the largest FREF lead on a CKV edge that it missed and
# the smallest that it took, from the capture bench's carry part. The TDC's is the tdc
# bench's sample_delay_ps, where a rising CKV edge at the cell's input reaches tap 0.
RETIMER_DECISION_S = {"ss": 9.0e-12, "ff": 1.5e-12, "ss_cold": 4.5e-12}
TDC_SAMPLE_S = {"tt": 51.09e-12, "ss": 76.98e-12, "ff": 33.13e-12}
SKEW_SWEEP = (-1.0, -0.5, 0.5, 1.0)


@dataclass
class Sample:
    phv: int
    tdc_q: int
    count: int
    counted: int
    since_rise_s: float
    period_s: float
    phase: float
    fref_s: float
    edge_s: float


class Plant:
    """Reference buffer, DCO, counter and TDC at one corner, one reference cycle a call.

    The DCO is a phase integrator on the measured band tables. A code passed to step
    is the one that COARSE and FINE hold after this cycle's CKR, which follows FREF
    at the second rising CKV edge. offset_hz shifts every band, and drift(t) adds a
    frequency offset that varies with time. vreg(t) is a VREG offset in volts that
    moves every code's period through the measured VREG response (supply drift). excess
    holds a phase in cycles added at each sample, and jitter a FREF timing error in
    seconds at each sample, for noise runs.

    The plant's FREF instant is the TDC's sampling instant. The retimer decides
    which CKV edge follows FREF skew_s later (earlier when negative), so a CKV edge
    between the two instants is counted in PHV and not seen by the TDC, or the other
    way round, and CKR moves with the retimer's edge.
    """

    def __init__(self, parameters, n, coarse=32, fine=256, phase=0.0, offset_hz=0.0, drift=None,
                 excess=None, jitter=None, words=True, skew_s=0.0, vreg=None):
        if not 8 <= n <= 12:
            raise ValueError(f"control word {n} is outside 8 to 12")
        self.parameters = parameters
        self.n = n
        self.ref_period = 1 / parameters.ref_hz
        self.offset_hz = offset_hz
        self.drift = drift
        self.vreg = vreg
        if vreg is not None:
            parameters.vreg_period(1 / parameters.frequency(int(coarse), fine), vreg(0.0))
        self.excess = excess
        self.jitter = jitter
        self.words = words
        self.skew_s = float(skew_s)
        if not math.isfinite(self.skew_s) or abs(self.skew_s) >= self.ref_period / 2:
            raise ValueError(f"retimer skew {skew_s!r} s is not within half a reference period")
        self.cycle = 0
        self.time = 0.0
        self.clean_phase = float(phase)
        self.code = (int(coarse), fine)

    def frequency(self, code, time):
        hz = self.parameters.frequency(*code)
        if self.vreg is not None:
            hz = 1 / self.parameters.vreg_period(1 / hz, self.vreg(time))
        hz += self.offset_hz
        if self.drift is not None:
            hz += self.drift(time)
        return hz

    def noise(self, table, cycle):
        if table is None:
            return 0.0
        return float(table[cycle % len(table)])

    def sample(self):
        """What CKR captures for the FREF edge of this cycle."""
        frequency = self.frequency(self.code, self.time)
        jitter = self.noise(self.jitter, self.cycle)
        phase = self.clean_phase + self.noise(self.excess, self.cycle) + frequency * jitter
        count = math.floor(phase)
        period = 1 / frequency
        since_rise = (phase - count) * period
        word = tdc_word(since_rise, period, self.parameters.tdc_step_s) if self.words else 0

        # Count through the first edge after the retimer's decision
        retimed = phase + self.skew_s * frequency
        counted = math.floor(retimed)
        fref = self.time + jitter
        edge = fref + self.skew_s + (counted + 1 - retimed) * period
        return Sample((counted + 1) % COUNT_MOD, word, count, counted, since_rise, period, phase, fref, edge)

    def step(self, coarse, fine):
        """Advance one reference period with a new code from this cycle's CKR, and sample."""
        current = self.sample()
        old = self.frequency(self.code, self.time)
        ckr = current.edge_s - current.fref_s + current.period_s
        ckr = min(max(ckr, 0.0), self.ref_period)
        self.code = (int(coarse), fine)
        new = self.frequency(self.code, self.time + ckr)
        self.clean_phase += old * ckr + new * (self.ref_period - ckr)
        self.time += self.ref_period
        self.cycle += 1
        return self.sample()


def tdc_word(since_rise_s, period_s, step_s, nt=NT):
    """Thermometer word: bit k holds CKV as it was k steps before FREF, high for the first half cycle."""
    word = 0
    for k in range(nt):
        fraction = (since_rise_s - k * step_s) / period_s % 1.0
        if fraction < 0.5:
            word |= 1 << k
    return word


class VregRamp:
    """VREG offset in volts, start_v until start_s and then moving linearly to end_v over duration_s."""

    def __init__(self, start_v, end_v, duration_s):
        if not duration_s > 0:
            raise ValueError(f"ramp duration {duration_s!r} s is not positive")
        self.start_v = float(start_v)
        self.end_v = float(end_v)
        self.duration_s = float(duration_s)
        self.start_s = None

    def __call__(self, time):
        if self.start_s is None or time <= self.start_s:
            return self.start_v
        share = min((time - self.start_s) / self.duration_s, 1.0)
        return self.start_v + (self.end_v - self.start_v) * share


def measured_skew(parameters):
    """Retimer decision less TDC sampling instant from a parameter file that holds both, or None."""
    if parameters is None or parameters.retimer_decision_s is None or parameters.tdc_sample_delay_s is None:
        return None
    return parameters.retimer_decision_s - parameters.tdc_sample_delay_s


def retimer_skew(corner, parameters=None):
    """Retimer decision less TDC sampling instant at a corner, with where it came from.

    Parameters that hold the model bench's own measurement of both give the skew.
    Otherwise it comes from the table of other benches' figures: a corner with no
    TDC figure of its own (ss_cold, for one) takes its process corner's, and where
    the retimer was not measured its decision is taken at FREF, so the skew is the
    TDC's sampling delay with its sign turned.
    """
    skew = measured_skew(parameters)
    if skew is not None:
        return skew, f"measured in the model bench's block stage at {parameters.corner}"
    process = corner if corner in TDC_SAMPLE_S else corner.split("_")[0]
    if process not in TDC_SAMPLE_S:
        raise ValueError(f"no TDC sampling delay for corner {corner}")
    if corner not in RETIMER_DECISION_S:
        return -TDC_SAMPLE_S[process], "retimer at FREF"
    source = "measured" if process == corner else f"measured, the TDC's at {process}"
    return RETIMER_DECISION_S[corner] - TDC_SAMPLE_S[process], source


def skew_sweep(corner, parameters=None):
    """Skews to run at a corner: the measured one, or a sweep of sign and size where the retimer was not measured."""
    skew, source = retimer_skew(corner, parameters)
    if source != "retimer at FREF":
        return [(skew, source)]
    return [(factor * abs(skew), f"swept, {factor:+.1f} times the TDC's sampling delay") for factor in SKEW_SWEEP]
