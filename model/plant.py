"""Reference-cycle plant"""
import math
from dataclasses import dataclass

from .loop import NT

COUNT_MOD = 64


@dataclass
class Sample:
    phv: int
    tdc_q: int
    count: int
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
    frequency offset that varies with time (supply or temperature drift). excess
    holds a phase in cycles added at each sample, and jitter a FREF timing error in
    seconds at each sample, for noise runs.
    """

    def __init__(self, parameters, n, coarse=32, fine=256, phase=0.0, offset_hz=0.0, drift=None,
                 excess=None, jitter=None, words=True):
        if not 8 <= n <= 12:
            raise ValueError(f"control word {n} is outside 8 to 12")
        self.parameters = parameters
        self.n = n
        self.ref_period = 1 / parameters.ref_hz
        self.offset_hz = offset_hz
        self.drift = drift
        self.excess = excess
        self.jitter = jitter
        self.words = words
        self.cycle = 0
        self.time = 0.0
        self.clean_phase = float(phase)
        self.code = (int(coarse), fine)

    def frequency(self, code, time):
        hz = self.parameters.frequency(*code) + self.offset_hz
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
        return Sample((count + 1) % COUNT_MOD, word, count, since_rise, period, phase,
                      self.time + jitter, self.time + jitter + (1 - (phase - count)) * period)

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
