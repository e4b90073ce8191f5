"""Lock detector cases"""
import cocotb
from cocotb.triggers import Timer

PHASE_SCALE = 2 ** 12


async def reset(dut, period_steps):
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.clear.value = 0
    dut.valid.value = 0
    dut.phe.value = 0
    dut.period.value = round(period_steps * 256)
    await Timer(3, unit="ns")
    dut.rst_n.value = 1
    await Timer(1, unit="ns")


async def feed(dut, period_steps, errors_in_steps, valid=1):
    """Clock one sample per error (in TDC steps), returning LOCK after each edge.

    LOCK for a sample shows after the edge that follows it, so one idle edge is added.
    """
    locks = []
    for error in list(errors_in_steps) + [None]:
        if error is None:
            dut.valid.value = 0
        else:
            dut.valid.value = valid
            dut.phe.value = round(error / period_steps * PHASE_SCALE) % (1 << 18)
        dut.clk.value = 0
        await Timer(2, unit="ns")
        dut.clk.value = 1
        await Timer(2, unit="ns")
        locks.append(int(dut.lock.value))
    return locks[1:]


def first_high(values):
    return next((k for k, value in enumerate(values) if value), None)


@cocotb.test()
async def lock_after_32(dut):
    """LOCK rises on the 32nd consecutive sample under two steps, either sign, at two periods."""
    for period in (40, 25):
        await reset(dut, period)
        errors = [1.9 * (-1) ** k for k in range(40)]
        locks = await feed(dut, period, errors)
        dut._log.info("T %d steps, |PHE| 1.9 steps: LOCK first high after sample %s", period, first_high(locks))
        assert first_high(locks) == 31

        await reset(dut, period)
        errors = [1.5] * 20 + [2.1] + [-1.5] * 40
        locks = await feed(dut, period, errors)
        dut._log.info("one sample at 2.1 steps after 20: LOCK first high after sample %s", first_high(locks))
        assert first_high(locks) == 52


@cocotb.test()
async def drop_after_4(dut):
    """Locked, three samples over eight steps keep LOCK, a smaller one restarts the count,
    and the fourth in a row drops it. Invalid samples neither count nor break a run."""
    period = 40
    await reset(dut, period)
    locks = await feed(dut, period, [0.5] * 32)
    assert locks[-1] == 1
    locks = await feed(dut, period, [8.1, -8.1, 8.1, 5.0, 8.1, 8.1, -8.1])
    dut._log.info("three over, one at 5 steps, three over: LOCK %s", locks)
    assert all(locks)
    locks = await feed(dut, period, [9.0], valid=0)
    assert locks[-1] == 1, "an invalid sample counted"
    locks = await feed(dut, period, [-8.1])
    dut._log.info("the fourth sample over eight steps in a row: LOCK %d", locks[-1])
    assert locks[-1] == 0

    locks = await feed(dut, period, [7.9] * 40)
    dut._log.info("40 samples at 7.9 steps after the drop: LOCK %s", "never high" if not any(locks) else "high")
    assert not any(locks)


@cocotb.test()
async def clear_drops_lock(dut):
    """Clear drops LOCK and restarts the count."""
    period = 40
    await reset(dut, period)
    locks = await feed(dut, period, [0.0] * 33)
    assert locks[-1] == 1
    dut.clear.value = 1
    locks = await feed(dut, period, [0.0] * 3)
    assert not any(locks)
    dut.clear.value = 0
    locks = await feed(dut, period, [0.0] * 40)
    dut._log.info("after clear: LOCK first high after sample %s", first_high(locks))
    assert first_high(locks) == 31
