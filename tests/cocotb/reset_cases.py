"""Reset and preset cases"""
import random

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from edge_train import tdc_word
from harness import HALF_PERIOD_PS, cycle, drive_defaults, read_outputs, unknown_outputs

SEED = 1207


async def watch(dut, picoseconds, step=250):
    """Check for unknown outputs every step for a while."""
    for _ in range(picoseconds // step):
        await Timer(step, unit="ps")
        bad = unknown_outputs(dut)
        assert not bad, f"unknown value on {', '.join(bad)} at {get_sim_time(unit='ps')} ps"


def expected_reset(preset_en, coarse, fine, period):
    if preset_en:
        return {"COARSE": coarse, "FINE": fine, "PERIOD": period, "PHE": 0, "EPS": 0, "SAMPLE_VALID": 0}
    return {"COARSE": 32, "FINE": 256, "PERIOD": 40 * 256, "PHE": 0, "EPS": 0, "SAMPLE_VALID": 0}


async def clocked_run(dut, rng, cycles):
    """Clock random live samples, checking every half period."""
    outputs = None
    for _ in range(cycles):
        phase = rng.uniform(0, 64)
        dut.CKR.value = 0
        dut.TDC_Q.value = tdc_word(phase, 40)
        dut.PHV.value = (int(phase) + 1) % 64
        await watch(dut, HALF_PERIOD_PS)
        dut.CKR.value = 1
        await watch(dut, HALF_PERIOD_PS)
        outputs = read_outputs(dut)
    return outputs


@cocotb.test()
async def no_unknown_outputs(dut):
    """Outputs are known from the first instant of reset, through release and a run."""
    rng = random.Random(SEED)
    drive_defaults(dut, preset_en=1, coarse=17, fine=401, period=37 * 256)
    await Timer(1, unit="ps")
    assert read_outputs(dut) == expected_reset(1, 17, 401, 37 * 256)
    dut._log.info("outputs known and at the presets before any CKR edge")

    await watch(dut, 5000)
    await clocked_run(dut, rng, 3)
    dut.CKR.value = 0
    await Timer(500, unit="ps")
    assert read_outputs(dut) == expected_reset(1, 17, 401, 37 * 256)
    dut.RST_N.value = 1
    outputs = await clocked_run(dut, rng, 40)
    assert outputs["SAMPLE_VALID"] == 1
    dut._log.info("no unknown output over 3 cycles of reset and 40 cycles of random samples")


@cocotb.test()
async def presets_at_outputs(dut):
    """The presets, or the mid codes without PRESET_EN, show in reset and after release."""
    for preset_en in (1, 0):
        drive_defaults(dut, preset_en=preset_en, coarse=9, fine=77, period=33 * 256)
        await Timer(1, unit="ps")
        expected = expected_reset(preset_en, 9, 77, 33 * 256)
        assert read_outputs(dut) == expected
        dut.PRESET_COARSE.value = 50
        dut.PRESET_FINE.value = 450
        dut.PRESET_PERIOD.value = 45 * 256
        await Timer(1, unit="ps")
        expected = expected_reset(preset_en, 50, 450, 45 * 256)
        assert read_outputs(dut) == expected, "outputs did not follow the presets in reset"

        for _ in range(2):
            await cycle(dut)
        dut.CKR.value = 0
        await Timer(500, unit="ps")
        dut.RST_N.value = 1
        word = tdc_word(0.5, 45)
        for k in range(3):
            outputs = await cycle(dut, word, 1)
            assert outputs == expected, f"edge {k + 1} after release changed the outputs"
        outputs = await cycle(dut, word, 1)
        dut._log.info("PRESET_EN %d: COARSE %d, FINE %d, PERIOD %.2f held until the first sample, "
                      "SAMPLE_VALID %d on the fourth edge", preset_en, outputs["COARSE"],
                      expected["FINE"], expected["PERIOD"] / 256, outputs["SAMPLE_VALID"])
        assert outputs["COARSE"] == expected["COARSE"]
        assert outputs["SAMPLE_VALID"] == preset_en


@cocotb.test()
async def asynchronous_assertion(dut):
    """RST_N low between CKR edges returns the codes at once."""
    rng = random.Random(SEED + 1)
    drive_defaults(dut, preset_en=1, coarse=11, fine=123, period=40 * 256, gain=900.0)
    await Timer(1, unit="ps")
    await cycle(dut)
    dut.CKR.value = 0
    await Timer(500, unit="ps")
    dut.RST_N.value = 1
    outputs = await clocked_run(dut, rng, 20)
    dut._log.info("running codes before reset: COARSE %d, FINE %d", outputs["COARSE"], outputs["FINE"])
    assert outputs["FINE"] != 123, "random samples left FINE at its preset"

    await Timer(700, unit="ps")
    dut.RST_N.value = 0
    await Timer(1, unit="ps")
    assert read_outputs(dut) == expected_reset(1, 11, 123, 40 * 256)
    dut._log.info("RST_N low with CKR high restored the presets without an edge")
