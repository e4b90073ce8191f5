"""Supply and regulator start-up around the plant"""
import math

from model.plant import Plant

LOCKOUT_V = 0.65
QUALIFICATION_S = 100e-9
OK_WINDOW = 0.05
BROWN_OUT = 0.85
# Reference filter of 300 Mohm and 10 pF, 53 Hz
FILTER_TAU_S = 3.0e-3
SLOWEST_SCALE = 0.05


class Supply:
    """VDD rising linearly from 0 to its level over ramp_s, then stepped at chosen times."""

    def __init__(self, level_v, ramp_s=0.0):
        self.level_v = level_v
        self.ramp_s = ramp_s
        self.steps = []

    def step(self, time_s, change_v):
        self.steps.append((time_s, change_v))

    def vdd(self, time_s):
        if self.ramp_s > 0:
            base = self.level_v * min(max(time_s / self.ramp_s, 0.0), 1.0)
        else:
            base = self.level_v
        return base + sum(change for at, change in self.steps if time_s >= at)

    def time_at(self, vdd_v):
        """Time at which the ramp passes vdd_v."""
        return self.ramp_s * vdd_v / self.level_v


class Regulator:
    """VREG on the divider while the bypass is closed, and through the reference filter after.

    The bypass is closed while VREG_OK is low or HOLD is high. Its release is latched and
    leaves the reference on the divider of the supply at that instant, from where it follows
    the divider through the filter. VREG_OK rises QUALIFICATION_S after VDD passes the
    lockout with VREG within 5% of the divider, and falls only on a brown-out. The divider
    ratio puts VREG at the corner's level at the corner's supply.
    """

    def __init__(self, parameters, supply, vdd_corner):
        self.ratio = parameters.vreg_v / vdd_corner
        self.supply = supply
        self.ok = False
        self.released = False
        self.released_s = None
        self.reference = 0.0
        self.qualified_s = None
        self.time_s = 0.0

    def target(self, time_s):
        return self.ratio * self.supply.vdd(time_s)

    def vreg(self, time_s):
        return self.reference if self.released else self.target(time_s)

    def update(self, time_s, hold):
        """Advance to time_s with the logic's HOLD; return VREG_OK."""
        elapsed = max(time_s - self.time_s, 0.0)
        self.time_s = time_s
        if self.released:
            self.reference += (self.target(time_s) - self.reference) * (1 - math.exp(-elapsed / FILTER_TAU_S))
        vdd = self.supply.vdd(time_s)
        vreg = self.vreg(time_s)

        # Qualify VREG_OK, or drop it on a brown-out
        if self.ok:
            if vdd < LOCKOUT_V or vreg < BROWN_OUT * self.target(time_s):
                self.ok = False
                self.released = False
                self.qualified_s = None
        else:
            good = vdd >= LOCKOUT_V and abs(vreg / self.target(time_s) - 1) <= OK_WINDOW
            if not good:
                self.qualified_s = None
            elif self.qualified_s is None:
                self.qualified_s = time_s
            self.ok = good and time_s - self.qualified_s >= QUALIFICATION_S

        # Open the bypass once VREG_OK is high and HOLD low
        if self.ok and not hold and not self.released:
            self.released = True
            self.released_s = time_s
            self.reference = self.target(time_s)
        return self.ok


class SupplyPlant(Plant):
    """The plant's DCO scaled by VREG through the ring's measured VREG sensitivity.

    The sensitivity kvreg_hz_per_v was measured at isf_frequency_hz, and the ring is taken
    to scale with it, so every band moves by the same fraction. origin_s is the supply's
    time at the plant's time zero.
    """

    def __init__(self, parameters, n, *args, regulator=None, origin_s=0.0, **options):
        super().__init__(parameters, n, *args, **options)
        self.regulator = regulator
        self.origin_s = origin_s
        self.sensitivity = parameters.kvreg_hz_per_v / parameters.isf_frequency_hz

    def scale(self, time):
        change = self.regulator.vreg(self.origin_s + time) - self.parameters.vreg_v
        return max(1 + self.sensitivity * change, SLOWEST_SCALE)

    def frequency(self, code, time):
        return super().frequency(code, time) * self.scale(time)
