"""Watchdog cases"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

REF_PERIOD_PS = 4000


async def run_clocks(dut, f_ckv, stop_after_ns, watch_ns, ref_period_ps=REF_PERIOD_PS):
    """Run CKR and DIV64, stop CKR, and return (loss while running, ns from stop to loss)."""
    dut.ckr.value = 0
    dut.div64.value = 0
    dut.rst_n.value = 0
    dut.ckr_rst_n.value = 0
    div64_period = round(64e12 / f_ckv)
    ckr = cocotb.start_soon(Clock(dut.ckr, ref_period_ps, unit="ps").start())
    div64 = cocotb.start_soon(Clock(dut.div64, div64_period, unit="ps").start())
    await Timer(50, unit="ns")
    dut.rst_n.value = 1
    dut.ckr_rst_n.value = 1
    early = False
    for _ in range(stop_after_ns // 10):
        await Timer(10, unit="ns")
        early |= bool(int(dut.ref_loss.value))
    ckr.cancel()
    stopped = get_sim_time(unit="ns")
    found = None
    for _ in range(watch_ns // 2):
        await Timer(2, unit="ns")
        if int(dut.ref_loss.value):
            found = get_sim_time(unit="ns") - stopped
            break
    return ckr, div64, early, found


@cocotb.test()
async def stopped_reference(dut):
    """With CKR running at 250 MHz REF_LOSS stays low at 2.0, 2.5 and 3.0 GHz, and it rises
    50 to 130 ns after CKR stops. It falls again once CKR returns."""
    for f_ckv in (2.0e9, 2.5e9, 3.0e9):
        _, div64, early, found = await run_clocks(dut, f_ckv, 1500, 300)
        dut._log.info("CKV %.1f GHz: REF_LOSS while running %s, %s ns after CKR stopped",
                      f_ckv / 1e9, early, found)
        assert not early, "REF_LOSS with CKR running"
        assert found is not None and 50 <= found <= 130

        restarted = cocotb.start_soon(Clock(dut.ckr, REF_PERIOD_PS, unit="ps").start())
        back = get_sim_time(unit="ns")
        cleared = None
        for _ in range(100):
            await Timer(2, unit="ns")
            if not int(dut.ref_loss.value):
                cleared = get_sim_time(unit="ns") - back
                break
        dut._log.info("REF_LOSS fell %s ns after CKR returned", cleared)
        assert cleared is not None and cleared <= 150
        div64.cancel()
        restarted.cancel()
        await Timer(10, unit="ns")


@cocotb.test()
async def sixteen_edges_a_period(dut):
    """With exactly 16 CKR edges a DIV64 period (250 MHz at CKV 1.0 GHz, 500 MHz at 2.0 GHz) or
    about 16.2 (500 MHz at 1.97 GHz), REF_LOSS stays low while CKR runs and rises once it stops."""
    for ref_period_ps, f_ckv in ((4000, 1.0e9), (2000, 2.0e9), (2000, 1.97e9)):
        ckr, div64, early, found = await run_clocks(dut, f_ckv, 3000, 600, ref_period_ps)
        dut._log.info("CKR %.0f MHz, CKV %.2f GHz: REF_LOSS while running %s, %s ns after CKR stopped",
                      1e6 / ref_period_ps, f_ckv / 1e9, early, found)
        assert not early, "REF_LOSS with CKR running"
        assert found is not None
        div64.cancel()
        await Timer(10, unit="ns")


@cocotb.test()
async def held_in_reset(dut):
    """REF_LOSS stays low in reset even with CKR stopped."""
    dut.ckr.value = 0
    dut.rst_n.value = 0
    dut.ckr_rst_n.value = 0
    div64 = cocotb.start_soon(Clock(dut.div64, 25600, unit="ps").start())
    for _ in range(50):
        await Timer(10, unit="ns")
        assert dut.ref_loss.value.is_resolvable and int(dut.ref_loss.value) == 0
    div64.cancel()
    dut._log.info("REF_LOSS low over 500 ns of reset without CKR")
