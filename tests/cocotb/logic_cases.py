"""Logic top cases around a banded ring"""
import cocotb
from cocotb.triggers import Timer

from edge_train import counter_value, signed_cycles, tdc_word
from register_cases import CONTROL_ADDR, access
from ring_model import F_REF, Ring

TDC_STEP = 10e-12
DELAY = 0.15
OUTPUTS = ("COARSE", "FINE", "LOCK", "CAL_FAIL", "REF_LOSS", "CFG_ERR", "HOLD", "PHE", "STATE", "NORM_GAIN",
           "PRDATA", "PREADY", "PSLVERR")
WAIT = 0
START = 3
ACQUIRE = 4
TRACK = 5
FAIL = 6
SETTLE = 8


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


class Loop:
    """Close the loop around the logic top, one reference cycle an edge."""

    def __init__(self, dut, ring, phase=3.3):
        self.dut = dut
        self.ring = ring
        self.phase = phase
        self.codes = (32, 256)
        self.speed = 1.0
        self.drift = 0.0
        self.starting = 0

    def frequency(self, codes):
        return self.ring.frequency(*codes) * self.speed

    async def edge(self):
        self.speed += self.drift
        frequency = self.frequency(self.codes)
        steps = 1 / (frequency * TDC_STEP)
        self.dut.TDC_Q.value = tdc_word(self.phase, steps)
        self.dut.PHV.value = counter_value(self.phase)
        self.dut.CKR.value = 0
        await Timer(2, unit="ns")
        self.dut.CKR.value = 1
        await Timer(1, unit="ns")
        bad = unknown(self.dut)
        assert not bad, f"unknown value on {', '.join(bad)}"
        codes = (int(self.dut.COARSE.value), int(self.dut.FINE.value))
        if int(self.dut.STATE.value) in (WAIT, SETTLE):
            self.starting += 1
        after = self.frequency(codes)
        self.phase += (frequency * DELAY + after * (1 - DELAY)) / F_REF
        self.codes = codes
        await Timer(1, unit="ns")


async def power_up(dut, n):
    dut.CKR.value = 0
    dut.RST_N.value = 0
    dut.PD.value = 0
    dut.VREG_OK.value = 1
    dut.PHV.value = 0
    dut.DIV64.value = 0
    dut.TDC_Q.value = 0
    dut.PCLK.value = 0
    dut.PRESETN.value = 0
    dut.PSEL.value = 0
    dut.PENABLE.value = 0
    dut.PWRITE.value = 0
    dut.PADDR.value = 0
    dut.PWDATA.value = 0
    await Timer(1, unit="ns")
    bad = unknown(dut)
    assert not bad, f"unknown value in reset on {', '.join(bad)}"
    assert (int(dut.COARSE.value), int(dut.FINE.value)) == (32, 256)
    dut.PRESETN.value = 1
    for phase in range(2):
        dut.PSEL.value = 1
        dut.PENABLE.value = phase
        dut.PWRITE.value = 1
        dut.PWDATA.value = n
        dut.PCLK.value = 0
        await Timer(5, unit="ns")
        dut.PCLK.value = 1
        await Timer(5, unit="ns")
    dut.PSEL.value = 0
    dut.PENABLE.value = 0
    dut.RST_N.value = 1


async def run_to(dut, loop, wanted, limit):
    for cycle in range(limit):
        await loop.edge()
        if int(dut.STATE.value) in wanted:
            return cycle + 1
    return None


@cocotb.test()
async def reset_to_lock(dut):
    """From reset, N = 8, 10 and 12 settle, calibrate, lock and track with no unknown output,
    within 2 us of the end of SETTLE, with NORM_GAIN within 2% of the local gain or at the top
    of its range. HOLD falls as SETTLE ends."""
    for n in (8, 10, 12):
        ring = Ring()
        await power_up(dut, n)
        assert int(dut.HOLD.value) == 1, "HOLD low in reset"
        loop = Loop(dut, ring)
        cycles = await run_to(dut, loop, (TRACK, FAIL), 1200)
        band, fine = loop.codes
        dut._log.info("N %d: state %d after %s cycles (%.2f us), %d of them in WAIT and SETTLE, band %d "
                      "(nearest %d), FINE %d, NORM_GAIN %.1f (local %.1f)", n, int(dut.STATE.value), cycles,
                      (cycles or 0) / F_REF * 1e6, loop.starting, band, ring.nearest_band(n * F_REF), fine,
                      int(dut.NORM_GAIN.value) / 16, F_REF / ring.slope(band, fine))
        assert cycles is not None and int(dut.STATE.value) == TRACK
        assert int(dut.LOCK.value) == 1 and int(dut.CAL_FAIL.value) == 0
        assert int(dut.HOLD.value) == 0
        assert (cycles - loop.starting) / F_REF < 2e-6
        expected = min(F_REF / ring.slope(band, fine), 0xFFFF / 16)
        assert abs(int(dut.NORM_GAIN.value) / 16 / expected - 1) < 0.02
        worst = 0.0
        for _ in range(64):
            await loop.edge()
            worst = max(worst, abs(signed_cycles(int(dut.PHE.value))))
            assert int(dut.LOCK.value) == 1
        dut._log.info("largest |PHE| over 64 cycles in lock: %.4f cycles", worst)
        dut.RST_N.value = 0
        await Timer(1, unit="ns")


@cocotb.test()
async def calibration_fails_outside(dut):
    """A ring that cannot reach N = 10 raises CAL_FAIL, parks the codes at mid and keeps LOCK low."""
    ring = Ring(f_top=3.15e9 * 1.5, f_bottom=1.9e9 * 1.5)
    await power_up(dut, 10)
    loop = Loop(dut, ring)
    cycles = await run_to(dut, loop, (TRACK, FAIL), 800)
    for _ in range(8):
        await loop.edge()
    dut._log.info("state %d after %s cycles, CAL_FAIL %d, codes %s, LOCK %d", int(dut.STATE.value), cycles,
                  int(dut.CAL_FAIL.value), loop.codes, int(dut.LOCK.value))
    assert int(dut.STATE.value) == FAIL and int(dut.CAL_FAIL.value) == 1
    assert loop.codes == (32, 256) and int(dut.LOCK.value) == 0


@cocotb.test()
async def tracks_a_drift(dut):
    """After lock at N = 10, the ring speeds up by 0.5 fine LSB a cycle. FINE reaches its
    upper rail twice, and COARSE steps up by one each time, first across the boundary
    measured in calibration and then across one that is learned. LOCK holds, with |PHE|
    under 8 TDC steps."""
    ring = Ring()
    n = 10
    await power_up(dut, n)
    loop = Loop(dut, ring)
    assert await run_to(dut, loop, (TRACK, FAIL), 1200) is not None
    assert int(dut.STATE.value) == TRACK
    band, fine = loop.codes
    loop.drift = 0.5 * ring.slope(band, fine) / ring.frequency(band, fine)
    dut._log.info("locked in band %d at FINE %d, drift %.1f kHz a cycle", band, fine,
                  loop.drift * n * F_REF / 1e3)
    worst = 0.0
    changes = []
    for cycle in range(1400):
        before = loop.codes
        await loop.edge()
        step = 1 / (loop.frequency(loop.codes) * TDC_STEP)
        worst = max(worst, abs(signed_cycles(int(dut.PHE.value))) * step)
        if loop.codes[0] != before[0]:
            changes.append((cycle, before, loop.codes))
        assert int(dut.LOCK.value) == 1, f"LOCK fell at cycle {cycle}"
    for cycle, before, after in changes:
        dut._log.info("cycle %d: band %d to %d, FINE %d to %d", cycle, before[0], after[0], before[1], after[1])
    dut._log.info("largest |PHE| over the drift: %.2f TDC steps, NORM_GAIN %.2f", worst,
                  int(dut.NORM_GAIN.value) / 16)
    assert [after[0] - before[0] for _, before, after in changes] == [1, 1]
    learned = int(dut.core.filter.step_table[band + 1].value)
    dut._log.info("step learned for boundary %d: %d LSB, ring %.1f LSB", band + 1, learned, ring.band_step)
    assert abs(learned - ring.band_step) <= 5
    assert worst < 8


@cocotb.test()
async def start_locked_skips_settle(dut):
    """With START_LOCKED set, WAIT goes straight to START and ACQUIRE without SETTLE, and HOLD
    stays low from reset on."""
    await power_up(dut, 10)
    dut.RST_N.value = 0
    _, error = await access(dut, CONTROL_ADDR, 0x9)
    assert error == 0
    await Timer(1, unit="ns")
    assert int(dut.HOLD.value) == 0, "HOLD high in reset with START_LOCKED"
    dut.RST_N.value = 1
    loop = Loop(dut, Ring())
    states = []
    for _ in range(24):
        await loop.edge()
        states.append(int(dut.STATE.value))
        assert int(dut.HOLD.value) == 0, f"HOLD high in STATE {states[-1]}"
    dut._log.info("states after release: %s", states)
    assert SETTLE not in states
    assert states.index(START) < states.index(ACQUIRE)
    assert set(states) <= {WAIT, START, ACQUIRE, TRACK}

