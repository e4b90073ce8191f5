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
    dut.dither_next.value = 0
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


async def run_to_change(model, phe, limit):
    """Run at one error until the band changes, returning the trace."""
    model.error(phe)
    count = len(model.changes)
    trace = []
    while len(model.changes) == count:
        trace.append(await model.clock())
        assert len(trace) < limit, f"no band change in {limit} cycles"
    return trace


@cocotb.test()
async def steps_at_both_rails(dut):
    """FINE ramping below 32 steps the band down and the code up by the stored step, and
    ramping back up to 480 steps it up again. No change comes within 256 cycles of the
    load or of the last change."""
    ramp = GAIN * 0.05 / 256
    model = await start(dut, band=32, preset=200, below=280, above=310)
    trace = await run_to_change(model, 0.05, 600)
    index, before, after = jump_at(trace)
    dut._log.info("falling: band 32 to %d at cycle %d, FINE %d to %d (step 280, ramp %.2f a cycle)",
                  model.band, index, before, after, ramp)
    assert model.band == 31 and before < 32 and index >= 256
    assert abs(after - (before - ramp + 280)) <= 1

    trace = await run_to_change(model, -0.05, 600)
    index, before, after = jump_at(trace)
    dut._log.info("rising: band 31 to %d at cycle %d, FINE %d to %d (step 280)", model.band, index, before, after)
    assert model.band == 32 and before >= 480 and index >= 256
    assert abs(after - (before + ramp - 280)) <= 1

    model = await start(dut, band=32, preset=330, below=280, above=310)
    trace = await run_to_change(model, -0.05, 600)
    index, before, after = jump_at(trace)
    dut._log.info("rising from the load: band 32 to %d at cycle %d, FINE %d to %d (step 310)",
                  model.band, index, before, after)
    assert model.band == 33 and before >= 480 and abs(after - (before + ramp - 310)) <= 1
    await model.clock()
    correction = int(dut.gain_correction.value)
    correction -= 1 << 16 if correction >= 1 << 15 else 0
    expected = (before - ramp - 330) * 16 / N
    dut._log.info("NORM_GAIN correction %.3f LSB per cycle, expected %.3f", correction / 16, expected / 16)
    assert abs(correction - expected) <= 1


@cocotb.test()
async def learns_an_unknown_step(dut):
    """A change across a boundary with no stored step uses the default. The step stored is
    the default plus what the integrator moved in the next 128 cycles, less its drift in
    the 128 cycles before."""
    before_rate = -GAIN * 0.05 / 256
    after_rate = GAIN * 0.025 / 256
    model = await start(dut, band=40, preset=200, above=300)
    trace = await run_to_change(model, 0.05, 600)
    _, before, after = jump_at(trace)
    dut._log.info("falling into band %d: FINE %d to %d with the default step 300", model.band, before, after)
    assert model.band == 39 and abs(after - (before + before_rate + 300)) <= 1

    await model.run(-0.025, 140)
    known = int(dut.step_known_q.value) >> 39 & 1
    learned = int(dut.step_table[39].value)
    expected = 300 + 128 * after_rate - 128 * before_rate
    dut._log.info("boundary 39 learned %d, expected %.1f, known %d", learned, expected, known)
    assert known == 1 and abs(learned - expected) <= 2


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
