"""Band tracking cases"""
import math

import cocotb
from cocotb.triggers import Timer

OFFSET = 0.5
PERIOD = 40
GAIN = 2000.0
N = 10
RECIPROCAL = (2 ** 21 // PERIOD + 1) // 2


class Filter:
    """Drive the loop filter with a phase error and follow its band as the core would."""

    def __init__(self, dut, band):
        self.dut = dut
        self.band = band
        self.changes = []

    def error(self, phe):
        base = math.floor(phe + OFFSET)
        since_rise = round((base + OFFSET - phe) * 2 * PERIOD)
        code = round(GAIN * 16)
        self.dut.base_cycles.value = base % 64
        self.dut.slip.value = 0
        self.dut.since_rise.value = since_rise
        self.dut.integral_weight.value = (code * RECIPROCAL + 64) >> 7
        self.dut.code_weight.value = (code * 41 * RECIPROCAL + 64) >> 7
        self.dut.gain.value = code

    async def clock(self):
        self.dut.band.value = self.band
        self.dut.clk.value = 0
        await Timer(2, unit="ns")
        up, down = int(self.dut.band_up.value), int(self.dut.band_down.value)
        self.dut.clk.value = 1
        await Timer(2, unit="ns")
        self.band += up - down
        fine = int(self.dut.fine.value)
        if up or down:
            self.changes.append((self.band, fine))
        return fine, up - down

    async def run(self, phe, cycles):
        self.error(phe)
        trace = []
        for _ in range(cycles):
            trace.append(await self.clock())
        return trace


async def start(dut, band, preset, below=None, above=None, track=1):
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.load.value = 0
    dut.clear.value = 0
    dut.enable.value = 0
    dut.preset_code.value = preset
    dut.track_en.value = track
    dut.n.value = N
    dut.step_load.value = 0
    dut.step_valid.value = 0
    dut.step_below.value = below or 0
    dut.step_above.value = above or 0
    model = Filter(dut, band)
    model.error(0.0)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    dut.load.value = 1
    dut.clear.value = 1
    dut.step_load.value = 1
    dut.step_valid.value = (2 if above else 0) | (1 if below else 0)
    await model.clock()
    dut.load.value = 0
    dut.clear.value = 0
    dut.step_load.value = 0
    dut.enable.value = 1
    return model


def jump_at(trace):
    index = next(k for k, (_, change) in enumerate(trace) if change)
    return index, trace[index - 1][0], trace[index][0]


@cocotb.test()
async def steps_at_both_rails(dut):
    """FINE ramping up to 480 steps the band up and the code down by the stored step, and
    ramping down below 32 steps it back by the same step."""
    model = await start(dut, band=32, preset=300, below=280, above=310)
    ramp = GAIN * 0.25 / 256
    trace = await model.run(-0.25, 120)
    index, before, after = jump_at(trace)
    dut._log.info("rising: band 32 to %d at cycle %d, FINE %d to %d (step 310, ramp %.2f a cycle)",
                  model.band, index, before, after, ramp)
    assert model.band == 33 and before >= 480
    assert abs(after - (before + ramp - 310)) <= 1
    assert all(change == 0 for _, change in trace[index + 1:])
    correction = int(dut.gain_correction.value)
    correction -= 1 << 16 if correction >= 1 << 15 else 0
    expected = (before - ramp - 300) * 16 / N
    dut._log.info("NORM_GAIN correction %.3f LSB per cycle, expected %.3f", correction / 16, expected / 16)
    assert abs(correction - expected) <= 1

    trace = await model.run(0.25, 200)
    index, before, after = jump_at(trace)
    dut._log.info("falling: band 33 to %d at cycle %d, FINE %d to %d (step 310)", model.band, index, before, after)
    assert model.band == 32 and before < 32
    assert abs(after - (before - ramp + 310)) <= 1

    trace = await model.run(0.25, 100)
    index, before, after = jump_at(trace)
    dut._log.info("falling again: band 32 to %d, FINE %d to %d (step 280)", model.band, before, after)
    assert model.band == 31 and abs(after - (before - ramp + 280)) <= 1


@cocotb.test()
async def learns_an_unknown_step(dut):
    """A change across a boundary with no stored step uses the default, then stores the
    default plus what the integrator moved in the next 62 cycles."""
    model = await start(dut, band=40, preset=120, above=300)
    model.error(0.25)
    trace = []
    while not model.changes:
        trace.append(await model.clock())
        assert len(trace) < 100, "no band change"
    _, before, after = jump_at(trace)
    ramp = GAIN * 0.25 / 256
    dut._log.info("falling into band %d: FINE %d to %d with the default step 300", model.band, before, after)
    assert model.band == 39 and abs(after - (before - ramp + 300)) <= 1

    drift = GAIN * 0.025 / 256
    await model.run(-0.025, 80)
    known = int(dut.step_known_q.value) >> 39 & 1
    learned = int(dut.step_table[39].value)
    expected = 300 + 62 * drift
    dut._log.info("boundary 39 learned %d, expected %.1f, known %d", learned, expected, known)
    assert known == 1 and abs(learned - expected) <= 1


@cocotb.test()
async def inert_away_from_rails(dut):
    """With FINE between the rails, tracking changes nothing: FINE matches a run without it."""
    traces = []
    for track in (1, 0):
        model = await start(dut, band=20, preset=250, below=300, above=300, track=track)
        trace = await model.run(-0.2, 60)
        trace += await model.run(0.3, 60)
        traces.append([fine for fine, _ in trace])
        assert model.band == 20 and not model.changes
    dut._log.info("FINE from %d to %d and back to %d, same with and without tracking",
                  traces[0][0], max(traces[0]), traces[0][-1])
    assert traces[0] == traces[1]
    assert 32 <= min(traces[0]) and max(traces[0]) < 480
