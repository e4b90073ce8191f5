"""CKV edge train as the TDC and counter see it"""
import math

PF = 12
PHASE_LSB = 2.0 ** -PF
PHASE_MOD = 64


def tdc_word(phase, period_steps, nt=80, duty=0.5):
    """Return the TDC word for a CKV phase in cycles at the FREF sample.

    CKV rises at integer phases and is high for the first `duty` of each cycle.
    Bit k holds CKV as it was k chain steps before the sample.
    """
    word = 0
    for k in range(nt):
        fraction = (phase - k / period_steps) % 1.0
        if fraction < duty:
            word |= 1 << k
    return word


def counter_value(phase, offset=0):
    """Return PHV, the count of rising edges through the first one after FREF."""
    return (math.floor(phase) + 1 + offset) % PHASE_MOD


def word_from_bits(bits):
    """Return the word whose bit k is bits[k]."""
    word = 0
    for k, bit in enumerate(bits):
        if bit:
            word |= 1 << k
    return word


def signed_cycles(raw, bits=PF + 6):
    """Convert a two's-complement phase word to cycles."""
    if raw >= 1 << (bits - 1):
        raw -= 1 << bits
    return raw * PHASE_LSB


def initial_error(measured, offset=0.5):
    """Return the phase error the detector aligns to on its first sample."""
    return (offset - measured % 1.0 + 0.5) % 1.0 - 0.5


class Dco:
    """Oscillator phase in the z domain, with the code applied after the CKR delay."""

    def __init__(self, f_ref, f_mid, gain_hz, code_mid=256, phase=0.0, ckr_cycles=1.5):
        self.f_ref = f_ref
        self.f_mid = f_mid
        self.gain_hz = gain_hz
        self.code_mid = code_mid
        self.phase = phase
        self.ckr_cycles = ckr_cycles
        self.code = code_mid

    def frequency(self, code):
        return self.f_mid + self.gain_hz * (code - self.code_mid)

    def advance(self, new_code):
        """Advance one reference period, the new code starting at CKR."""
        old = self.frequency(self.code)
        delay = self.ckr_cycles / old
        new = self.frequency(new_code)
        self.phase += old * delay + new * (1.0 / self.f_ref - delay)
        self.code = new_code


def ideal_loop(dco, n, gain, first_error, code, cycles, alpha=5 / 32, rho=1 / 256):
    """Run the PI loop on exact phases, with the same latency as the logic.

    Returns the phase error of each sample in cycles.
    """
    phases = [dco.phase]
    reference = dco.phase + first_error
    dco.advance(code)
    phases.append(dco.phase)
    integral = float(code)
    errors = []
    for k in range(cycles):
        error = reference + k * n - phases[k]
        integral -= gain * rho * error
        errors.append(error)
        dco.advance(integral - gain * alpha * error)
        phases.append(dco.phase)
    return errors
