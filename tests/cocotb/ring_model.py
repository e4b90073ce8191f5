"""Banded ring oscillator and calibration stimulus"""
from cocotb.triggers import Timer

F_REF = 250e6
PHASE_BITS = 18
PHASE_SCALE = 2 ** 12


class Ring:
    """A ring whose frequency is inversely proportional to its load.

    The load is counted in fine LSBs: a base load, one coarse step per band, an extra
    fraction of a step from the binary carry at band 32, and the fine code.
    """

    def __init__(self, f_top=3.15e9, f_bottom=1.9e9, overlap=0.4, carry=0.071):
        self.band_step = (1 - overlap) * 512
        self.carry = carry * self.band_step
        span = 63 * self.band_step + self.carry
        ratio = f_top / f_bottom
        self.base = span / (ratio - 1) - 256
        self.scale = f_top * (self.base + 256)

    def load(self, band, fine):
        return self.base + band * self.band_step + (self.carry if band >= 32 else 0) + fine

    def frequency(self, band, fine):
        return self.scale / self.load(band, fine)

    def slope(self, band, fine):
        """Return |df / dcode| in Hz per LSB."""
        return self.scale / self.load(band, fine) ** 2

    def code_at(self, band, target):
        """Return the fine code (not rounded or limited) at which a band runs at target."""
        return self.scale / target - self.base - band * self.band_step - (self.carry if band >= 32 else 0)

    def nearest_band(self, target):
        """Return the band whose mid frequency is nearest the target."""
        return min(range(64), key=lambda band: abs(self.frequency(band, 256) - target))


class Trials:
    """Feed a calibration module the phase PHV - eps as the logic top forms it.

    Edge e follows FREF e. A code set on edge e reaches the DCO `delay` of a reference
    period after FREF e, and the sample of FREF e reaches the module's input after edge
    e + 1, so the module takes it on edge e + 2. A TDC step of
    `step` cycles quantises eps, and `jumps` maps a FREF index to a count error.
    """

    def __init__(self, dut, ring, step=None, jumps=None, delay=0.15, start_phase=3.3):
        self.dut = dut
        self.ring = ring
        self.step = step
        self.jumps = jumps or {}
        self.delay = delay
        self.phases = [start_phase] * 3
        self.codes = None

    def sample(self, index):
        phase = self.phases[index]
        if self.step:
            whole = int(phase // 1)
            phase = whole + round((phase - whole) / self.step) * self.step
        phase += self.jumps.get(index, 0)
        return round(phase * PHASE_SCALE) % (1 << PHASE_BITS)

    async def edge(self, codes):
        """Give one CKR edge, then advance the DCO by a reference period.

        codes() returns the (band, fine) pair the module drives after the edge.
        """
        self.dut.phase.value = self.sample(len(self.phases) - 3)
        self.dut.clk.value = 0
        await Timer(2, unit="ns")
        self.dut.clk.value = 1
        await Timer(1, unit="ns")
        old = self.codes
        self.codes = codes()
        if old is None:
            old = self.codes
        before = self.ring.frequency(*old)
        after = self.ring.frequency(*self.codes)
        self.phases.append(self.phases[-1] + (before * self.delay + after * (1 - self.delay)) / F_REF)
        await Timer(1, unit="ns")


async def reset(dut):
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.valid.value = 1
    dut.phase.value = 0
    await Timer(3, unit="ns")
    dut.rst_n.value = 1
    await Timer(1, unit="ns")


class LinearRing:
    """A ring with the same fine gain in every band and equally spaced bands."""

    def __init__(self, f_mid_top=3.15e9, gain_hz=0.25e6, overlap=0.4):
        self.gain_hz = gain_hz
        self.band_step = (1 - overlap) * 512
        self.f_mid_top = f_mid_top

    def frequency(self, band, fine):
        return self.f_mid_top - self.gain_hz * (band * self.band_step + fine - 256)

    def slope(self, band, fine):
        return self.gain_hz

    def code_at(self, band, target):
        if self.gain_hz == 0:
            return float("inf")
        return 256 + (self.f_mid_top - target) / self.gain_hz - band * self.band_step

    def nearest_band(self, target):
        return min(range(64), key=lambda band: abs(self.frequency(band, 256) - target))


def band_sum(ring, band, cycles=16):
    """Return the band search's sum at mid code: cycles of CKV over 16 reference cycles."""
    return round(cycles * ring.frequency(band, 256) / F_REF * PHASE_SCALE)
