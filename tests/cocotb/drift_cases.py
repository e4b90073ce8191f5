"""TDC step drift after lock"""
import json
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from model_cases import power_up, release
from plant_loop import FAIL, TRACK, ModelLoop, corner_parameters

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from model import loop as model_loop  # noqa: E402

WINDOW = json.loads((ROOT / "tests" / "cases" / "tdc_supply_window.json").read_text())
F_REF = 250e6
N = 10
SETTLE_CYCLES = 3000
RAMP_CYCLES = 4000
RECOVER_CYCLES = 6000
PHASE_STEPS = 16
STEP_SPACING = 160
STEP_WINDOW = 64
BASELINE = 16
STEP_SIZE_STEPS = 4.0
GAIN_LIMIT = 0.08


def phase_error(loop):
    """DCO phase at the next FREF against an ideal clock at N fREF, in cycles."""
    return loop.plant.clean_phase - loop.plant.n * loop.plant.time * F_REF


class Watch:
    """Step the loop and note any edge where LOCK is low."""

    def __init__(self, loop):
        self.loop = loop
        self.dropped = []

    async def step(self):
        await self.loop.step()
        if self.loop.outputs.get("LOCK") != 1:
            self.dropped.append(self.loop.edges)


async def read_gain(watch, n):
    """Loop gain fitted to DCO phase steps of alternating sign, from 4 TDC steps up by eighths."""
    loop = watch.loop
    responses = []
    for index in range(PHASE_STEPS):
        history = []
        for _ in range(STEP_SPACING - STEP_WINDOW):
            history.append(phase_error(loop))
            await watch.step()
        base = float(np.mean(history[-BASELINE:]))
        sign = 1 if index % 2 == 0 else -1
        size = sign * (STEP_SIZE_STEPS + (index // 2) / (PHASE_STEPS // 2)) * loop.parameters.tdc_step_s * n * F_REF
        loop.plant.clean_phase += size
        trace = []
        for _ in range(STEP_WINDOW):
            trace.append(phase_error(loop))
            await watch.step()
        responses.append((np.array(trace) - base) / size)
    return model_loop.fit_gain(responses, n, loop.parameters.alpha, loop.parameters.rho)


def period_steps(loop):
    frequency = loop.plant.frequency(loop.plant.code, loop.plant.time)
    return 1 / (frequency * loop.parameters.tdc_step_s)


@cocotb.test()
async def tdc_step_drift_after_lock(dut):
    """After lock at tt and N = 10 the TDC step moves by the whole supply window that the tdc bench
    gives (5.995% of the step), each way in its own run. The period estimate follows, LOCK holds,
    and the loop gain fitted to 16 small phase steps stays within 8% before and after."""
    change_pct = WINDOW["tt"]["step_window_pct"]
    failures = []
    for change in (-change_pct / 100, change_pct / 100):
        parameters = corner_parameters("tt")
        await power_up(dut, N)
        loop = ModelLoop(dut, parameters, N)
        await release(dut, loop)
        cycles = await loop.run_to((TRACK, FAIL), 1200)
        assert cycles is not None and loop.outputs.get("STATE") == TRACK and loop.outputs.get("LOCK") == 1, \
            f"no lock, state {loop.outputs.get('STATE')}"
        watch = Watch(loop)
        for _ in range(SETTLE_CYCLES):
            await watch.step()
        before = await read_gain(watch, N)
        estimate_before = int(dut.core.PERIOD.value) / 256
        dut._log.info("TDC step %+.2f%%: locked after %d cycles, gain %.4f, estimate %.3f against %.3f steps",
                      100 * change, cycles, before, estimate_before, period_steps(loop))

        # Ramp the TDC step, then let the average follow
        step = parameters.tdc_step_s
        for k in range(1, RAMP_CYCLES + 1):
            parameters.tdc_step_s = step * (1 + change * k / RAMP_CYCLES)
            await watch.step()
        for _ in range(RECOVER_CYCLES):
            await watch.step()
        after = await read_gain(watch, N)
        estimate_after = int(dut.core.PERIOD.value) / 256
        dut._log.info("TDC step %+.2f%%: gain %.4f after the drift, estimate %.3f against %.3f steps, "
                      "LOCK low on %d edges", 100 * change, after, estimate_after, period_steps(loop),
                      len(watch.dropped))
        if watch.dropped:
            failures.append(f"{100 * change:+.2f}%: LOCK fell on edge {watch.dropped[0]}")
        for name, gain in (("before", before), ("after", after)):
            if abs(gain - 1) > GAIN_LIMIT:
                failures.append(f"{100 * change:+.2f}%: gain {gain:.4f} {name} the drift")
        if abs(estimate_after / period_steps(loop) - 1) > 0.02:
            failures.append(f"{100 * change:+.2f}%: estimate {estimate_after:.3f} against {period_steps(loop):.3f}")
        dut.RST_N.value = 0
        await Timer(10, unit="ns")
    assert not failures, "; ".join(failures)
