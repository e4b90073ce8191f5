"""Logic top cases around a banded ring"""
import cocotb
from cocotb.triggers import Timer

from edge_train import counter_value, signed_cycles, tdc_word
from register_cases import CFG_ERR_BIT, CONTROL_ADDR, N_ADDR, STATUS_ADDR, access, clock
from ring_model import F_REF, Ring

TDC_STEP = 10e-12
DELAY = 0.15
OUTPUTS = ("COARSE", "FINE", "LOCK", "CAL_FAIL", "ACQ_FAIL", "REF_LOSS", "CFG_ERR", "HOLD", "PHE", "STATE",
           "NORM_GAIN", "PRDATA", "PREADY", "PSLVERR")
ACQ_FAIL_BIT = 1 << 10
WAIT = 0
BAND = 1
GAIN = 2
START = 3
ACQUIRE = 4
TRACK = 5
FAIL = 6
SETTLE = 8


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


def measured_ring():
    """A ring spanning about the bands measured at tt, 1.2 to 4.6 GHz.

    Its fine gain is 127 kHz per LSB at 2 GHz, inside what U12.4 can normalise, where the
    narrower default ring gives 43 kHz.
    """
    return Ring(f_top=4.6e9, f_bottom=1.2e9)


class ScaledFine:
    """A ring whose fine bank moves the frequency by a share of its normal gain."""

    def __init__(self, ring, share):
        self.ring = ring
        self.share = share

    def frequency(self, band, fine):
        middle = self.ring.frequency(band, 256)
        return middle + self.share * (self.ring.frequency(band, fine) - middle)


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


async def idle(dut, cycles):
    for _ in range(cycles):
        await clock(dut)


async def refresh(dut, loop, rounds=8):
    """Give CKR and PCLK edges in turn, so that the flags and a fresh status snapshot reach the bus.

    PCLK stops between the bench's accesses, so the first snapshot it takes is the one the CKR
    side made when PCLK last asked, and a second round trip is needed for a fresh one.
    """
    for _ in range(rounds):
        await loop.edge()
        await clock(dut)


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
        ring = measured_ring()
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
        expected = F_REF / ring.slope(band, fine)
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
    ring = measured_ring()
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
    await idle(dut, 2)
    _, error = await access(dut, CONTROL_ADDR, 0x9)
    assert error == 0
    await Timer(1, unit="ns")
    assert int(dut.HOLD.value) == 0, "HOLD high in reset with START_LOCKED"
    dut.RST_N.value = 1
    loop = Loop(dut, measured_ring())
    states = []
    for _ in range(24):
        await loop.edge()
        states.append(int(dut.STATE.value))
        assert int(dut.HOLD.value) == 0, f"HOLD high in STATE {states[-1]}"
    dut._log.info("states after release: %s", states)
    assert SETTLE not in states
    assert states.index(START) < states.index(ACQUIRE)
    assert set(states) <= {WAIT, START, ACQUIRE, TRACK}



def entries(states, state):
    return sum(1 for before, after in zip(states, states[1:]) if after == state and before != state)


@cocotb.test()
async def dead_fine_bank_fails(dut):
    """A fine bank without gain, and one with a quarter of the ring's gain (a phase difference of
    about 1,670 against 2,049), fail gain normalisation in each of four acquisitions. The
    sequencer then stops in FAIL with ACQ_FAIL high on its pin and in STATUS, CAL_FAIL low, the
    codes at mid and LOCK low (R35)."""
    for share in (0.0, 0.25):
        await power_up(dut, 10)
        loop = Loop(dut, ScaledFine(measured_ring(), share))
        states = []
        for _ in range(2400):
            await loop.edge()
            states.append(int(dut.STATE.value))
            if states[-1] == FAIL:
                break
        for _ in range(8):
            await loop.edge()
        await refresh(dut, loop)
        status, _ = await access(dut, STATUS_ADDR)
        searches, gains = entries(states, BAND), entries(states, GAIN)
        dut._log.info("fine gain share %.2f: state %d after %d cycles, %d band searches, %d normalisations, "
                      "ACQ_FAIL %d, CAL_FAIL %d, STATUS %#x, codes %s", share, int(dut.STATE.value), len(states),
                      searches, gains, int(dut.ACQ_FAIL.value), int(dut.CAL_FAIL.value), status, loop.codes)
        assert int(dut.STATE.value) == FAIL and int(dut.ACQ_FAIL.value) == 1 and int(dut.CAL_FAIL.value) == 0
        assert searches == 4 and gains == 4
        assert status & ACQ_FAIL_BIT and not status & 0x2 and (status >> 4) & 0xF == FAIL
        assert loop.codes == (32, 256) and int(dut.LOCK.value) == 0
        dut.RST_N.value = 0
        await Timer(1, unit="ns")


@cocotb.test()
async def control_word_write_while_locked(dut):
    """A write of N = 12 while locked at N = 10 is refused with PSLVERR and CFG_ERR, N reads 10,
    and LOCK holds in TRACK. Written with RST_N held low it is taken, and after the release the
    logic calibrates and locks at 3 GHz (R36)."""
    ring = measured_ring()
    await power_up(dut, 10)
    loop = Loop(dut, ring)
    assert await run_to(dut, loop, (TRACK, FAIL), 1200) is not None and int(dut.STATE.value) == TRACK

    # Write N while locked
    await refresh(dut, loop)
    _, error = await access(dut, N_ADDR, 12)
    word, _ = await access(dut, N_ADDR)
    dut._log.info("write of N = 12 in TRACK: PSLVERR %d, N reads %d, CFG_ERR %d", error, word,
                  int(dut.CFG_ERR.value))
    assert error == 1 and word == 10 and int(dut.CFG_ERR.value) == 1
    for cycle in range(64):
        await loop.edge()
        assert int(dut.LOCK.value) == 1 and int(dut.STATE.value) == TRACK, f"lock lost on cycle {cycle}"

    # Write it again with RST_N low and relock
    dut.RST_N.value = 0
    await refresh(dut, loop, 2)
    _, error = await access(dut, N_ADDR, 12)
    await access(dut, STATUS_ADDR, CFG_ERR_BIT)
    assert error == 0 and int(dut.CFG_ERR.value) == 0
    dut.RST_N.value = 1
    cycles = await run_to(dut, loop, (TRACK, FAIL), 1200)
    frequency = loop.frequency(loop.codes)
    dut._log.info("after the release: state %d after %s cycles, band %d, FINE %d, %.4f GHz", int(dut.STATE.value),
                  cycles, *loop.codes, frequency / 1e9)
    assert cycles is not None and int(dut.STATE.value) == TRACK and int(dut.LOCK.value) == 1
    assert abs(frequency / (12 * F_REF) - 1) < 1e-3


def calibration_bands(states, bands):
    """For each end of band search, its result and the bands that gain normalisation drove after it."""
    runs = []
    for index in range(1, len(states)):
        if states[index - 1] == BAND and states[index] == GAIN:
            driven = []
            for state, band in zip(states[index:], bands[index:]):
                if state != GAIN:
                    break
                if not driven or driven[-1] != band:
                    driven.append(band)
            runs.append((bands[index - 1], driven))
    return runs


@cocotb.test()
async def band_changes_once_after_search(dut):
    """From reset, and again after the ring jumps 6% faster in lock and the loop relocks in
    another band, COARSE holds the search's result from the last edge of band search until gain
    normalisation's first neighbour trial. It changes once as the search ends, and gain
    normalisation drives only the result, its two neighbours and the result again (R37)."""
    ring = measured_ring()
    await power_up(dut, 10)
    loop = Loop(dut, ring)
    states, bands = [], []

    async def run(limit, wanted):
        for _ in range(limit):
            await loop.edge()
            states.append(int(dut.STATE.value))
            bands.append(int(dut.COARSE.value))
            if states[-1] in wanted:
                return True
        return False

    assert await run(1200, (TRACK, FAIL)) and states[-1] == TRACK
    first = bands[-1]
    loop.speed *= 1.06
    assert await run(200, (BAND,)), "LOCK did not drop after the jump"
    assert await run(1500, (TRACK, FAIL)) and states[-1] == TRACK
    runs = calibration_bands(states, bands)
    for result, driven in runs:
        dut._log.info("band search ended on %d, gain normalisation drove %s", result, driven)
    assert len(runs) == 2 and runs[1][0] != first, "the relock did not change band"
    for result, driven in runs:
        assert driven == [result, result + 1, result - 1, result], f"COARSE {driven} after a search for {result}"
