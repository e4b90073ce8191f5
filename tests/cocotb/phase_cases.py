"""Decoder and phase detector cases"""
import cocotb

from edge_train import PHASE_LSB, counter_value, initial_error, signed_cycles, tdc_word
from harness import cycle, drive_defaults, run_samples, start

N = 10
PERIOD_STEPS = 40
START_PHASE = 17.61
COUNT_OFFSET = 5


def sweep_inputs(direction, count=65, step=1 / 32):
    """Step the CKV delay against FREF by one step a reference cycle."""
    inputs = []
    phases = []
    for k in range(count):
        phase = START_PHASE + k * N - direction * k * step
        phases.append(phase)
        inputs.append((tdc_word(phase, PERIOD_STEPS), counter_value(phase, COUNT_OFFSET)))
    return inputs, phases


async def sweep(dut, direction, acq):
    drive_defaults(dut, n=N, period=PERIOD_STEPS * 256, acq=acq)
    await start(dut)
    inputs, phases = sweep_inputs(direction)
    results = await run_samples(dut, inputs)
    assert all(r["SAMPLE_VALID"] for r in results), "SAMPLE_VALID low during the sweep"
    phe = [signed_cycles(r["PHE"]) for r in results]

    quantum = 1 / PERIOD_STEPS + 2 * PHASE_LSB
    expected_first = initial_error(phases[0] + COUNT_OFFSET)
    dut._log.info("first PHE %.4f, expected %.4f within one TDC step", phe[0], expected_first)
    assert abs(phe[0] - expected_first) <= quantum

    step = direction / 32
    worst_step = 0.0
    worst_total = 0.0
    for k in range(1, len(phe)):
        worst_step = max(worst_step, abs(phe[k] - phe[k - 1] - step))
        worst_total = max(worst_total, abs(phe[k] - phe[0] - k * step))
    dut._log.info("PHE moved %.4f cycles over %d steps, expected %.4f",
                  phe[-1] - phe[0], len(phe) - 1, (len(phe) - 1) * step)
    dut._log.info("worst step error %.4f, worst accumulated error %.4f, limit %.4f",
                  worst_step, worst_total, quantum)
    assert worst_step <= quantum, "PHE step differs from 1/32 cycle by more than a TDC step"
    assert worst_total <= quantum, "PHE drifts from the delay by more than a TDC step"

    wraps = sum(1 for k in range(1, len(inputs)) if inputs[k][1] < inputs[k - 1][1])
    crossings = sum(1 for k in range(1, len(phases)) if abs(phases[k] % 1 - phases[k - 1] % 1) > 0.5)
    dut._log.info("sweep crossed %d CKV edges and %d counter wraps", crossings, wraps)
    assert crossings >= 2 and wraps >= 2


@cocotb.test()
async def delay_sweep_later(dut):
    """CKV delayed 1/32 cycle a reference cycle over two periods: PHE rises 1/32 a step."""
    await sweep(dut, direction=1, acq=0)


@cocotb.test()
async def delay_sweep_earlier(dut):
    """CKV advanced 1/32 cycle a reference cycle over two periods: PHE falls 1/32 a step."""
    await sweep(dut, direction=-1, acq=0)


@cocotb.test()
async def delay_sweep_acquiring(dut):
    """The same sweeps with ACQ high leave the correction idle."""
    await sweep(dut, direction=1, acq=1)
    await sweep(dut, direction=-1, acq=1)


async def glitch(dut, acq, slip):
    """Miscount PHV by one on a single sample of a steady phase."""
    drive_defaults(dut, n=N, period=PERIOD_STEPS * 256, acq=acq)
    await start(dut)
    inputs = []
    for k in range(12):
        phase = START_PHASE + k * N
        count = counter_value(phase, COUNT_OFFSET)
        if k == 7:
            count = (count + slip) % 64
        inputs.append((tdc_word(phase, PERIOD_STEPS), count))
    results = await run_samples(dut, inputs)
    return [signed_cycles(r["PHE"]) for r in results]


@cocotb.test()
async def jump_correction(dut):
    """A one-cycle count error is corrected with ACQ high and passes with ACQ low."""
    for slip in (1, -1):
        held = await glitch(dut, acq=1, slip=slip)
        passed = await glitch(dut, acq=0, slip=slip)
        dut._log.info("count error %+d: PHE at the error %.4f with ACQ high, %.4f with ACQ low, "
                      "%.4f before", slip, held[7], passed[7], held[6])
        assert abs(held[7] - held[6]) <= PHASE_LSB, "ACQ high left the jump in PHE"
        assert abs(passed[7] - passed[6] + slip) <= PHASE_LSB, "ACQ low changed the measured jump"
        assert abs(held[-1] - held[6]) <= PHASE_LSB and abs(passed[-1] - passed[6]) <= PHASE_LSB


async def lasting(dut, slip, acquiring=10, samples=20, first=5):
    """Miscount PHV by one from one sample on, with ACQ high for the first samples only."""
    drive_defaults(dut, n=N, period=PERIOD_STEPS * 256, acq=1)
    await start(dut)
    inputs = []
    for k in range(samples):
        phase = START_PHASE + k * N
        count = counter_value(phase, COUNT_OFFSET)
        inputs.append((tdc_word(phase, PERIOD_STEPS), (count + slip) % 64 if k >= first else count))
    results = []
    await cycle(dut, *inputs[0])
    for k, (word, phv) in enumerate(inputs[1:] + inputs[-1:], 1):
        dut.ACQ.value = int(k < acquiring)
        results.append(await cycle(dut, word, phv))
    return [signed_cycles(r["PHE"]) for r in results]


@cocotb.test()
async def lasting_jump_through_acq_fall(dut):
    """A count that stays one cycle off from a sample in acquisition on, as while FREF sits between
    the retimer's decision and the TDC's sampling instant, is corrected once and leaves PHE
    steady when ACQ falls."""
    for slip in (1, -1):
        phe = await lasting(dut, slip)
        dut._log.info("count error %+d from sample 5, ACQ low from sample 10: PHE %s", slip,
                      " ".join(f"{value:.4f}" for value in phe))
        assert max(abs(value - phe[0]) for value in phe) <= PHASE_LSB, "PHE moved with the lasting count error"
