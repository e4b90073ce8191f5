"""Supply start-up cases around the plant"""
import functools

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model_cases import power_up
from plant_loop import BAND, FAIL, SETTLE, TRACK, WAIT, ModelLoop, corner_parameters, now_ps, signed_cycles
from supply_model import LOCKOUT_V, Regulator, Supply, SupplyPlant

CORNER = "ff"
VDD_V = 0.735
N = 10
F_REF = 250e6
PCLK_NS = 10
STATUS_ADDR = 0x18
VREG_OK_BIT = 1 << 8
TIMEOUT_BIT = 1 << 9
STATE_SHIFT = 4
GAIN_LIMIT = 0.08
STEP_V = -0.035
STEP_CYCLES = 2500
# Settle timer values between two readings, where the logic reads no TDC word
HELD_WORD = (80, 240)

settled = {}


async def bus(dut, address, data=None):
    """One APB transfer on the running PCLK; return PRDATA of its access phase."""
    await FallingEdge(dut.PCLK)
    dut.PSEL.value = 1
    dut.PENABLE.value = 0
    dut.PWRITE.value = int(data is not None)
    dut.PADDR.value = address
    dut.PWDATA.value = data or 0
    await FallingEdge(dut.PCLK)
    dut.PENABLE.value = 1
    await Timer(1, unit="ns")
    result = int(dut.PRDATA.value)
    await FallingEdge(dut.PCLK)
    dut.PSEL.value = 0
    dut.PENABLE.value = 0
    return result


def start_pclk(dut):
    return Clock(dut.PCLK, PCLK_NS, unit="ns").start(start_high=False)


@cocotb.test()
async def start_timeout_without_vreg(dut):
    """With RST_N high, PD low and VREG_OK low, START_TIMEOUT is low after 1 ms and high after
    3 ms, a write of 1 to STATUS bit 9 or PRESETN clears it, and RST_N low keeps it low (R29, R42)."""
    await power_up(dut, N)
    dut.VREG_OK.value = 0
    dut.RST_N.value = 1
    pclk = start_pclk(dut)
    began = now_ps()

    # Hold VREG_OK low without CKR
    await Timer(1, unit="ms")
    status = await bus(dut, STATUS_ADDR)
    dut._log.info("1 ms without VREG_OK: STATUS %#x, HOLD %d", status, int(dut.HOLD.value))
    assert status & TIMEOUT_BIT == 0, "START_TIMEOUT after 1 ms"
    assert status & VREG_OK_BIT == 0 and (status >> STATE_SHIFT) & 0xF == WAIT
    assert int(dut.HOLD.value) == 1
    await Timer(round(3e9 - (now_ps() - began)), unit="ps")
    status = await bus(dut, STATUS_ADDR)
    dut._log.info("3 ms without VREG_OK: STATUS %#x", status)
    assert status & TIMEOUT_BIT, "no START_TIMEOUT after 3 ms"

    # Clear it by a write, then by PRESETN
    await bus(dut, STATUS_ADDR, TIMEOUT_BIT)
    assert await bus(dut, STATUS_ADDR) & TIMEOUT_BIT == 0, "a write of bit 9 left START_TIMEOUT"
    await Timer(2100, unit="us")
    assert await bus(dut, STATUS_ADDR) & TIMEOUT_BIT, "START_TIMEOUT did not rise again"
    dut.PRESETN.value = 0
    await Timer(100, unit="ns")
    dut.PRESETN.value = 1
    assert await bus(dut, STATUS_ADDR) & TIMEOUT_BIT == 0, "PRESETN left START_TIMEOUT"
    dut._log.info("cleared by a write of bit 9, rose again 2.1 ms later, cleared by PRESETN")

    # Hold RST_N low instead
    dut.RST_N.value = 0
    await Timer(3, unit="ms")
    status = await bus(dut, STATUS_ADDR)
    dut._log.info("3 ms with RST_N low: STATUS %#x", status)
    assert status & TIMEOUT_BIT == 0, "START_TIMEOUT with RST_N low"
    pclk.cancel()


def settle_idle(dut, loop):
    timer = int(dut.supply.timer_q.value)
    return loop.outputs.get("STATE") == SETTLE and HELD_WORD[0] <= timer < HELD_WORD[1]


async def supply_start(dut, ramp_s, limit):
    """Release RST_N as VDD starts to ramp at ff and run to TRACK; return what the start chose.

    CKR is left out until 1 us before the lockout, since the logic is held in reset until then.
    From there the plant runs every reference cycle, and HOLD and VREG_OK close the loop with
    the regulator's model. Every edge is checked: STATE WAIT, mid codes and HOLD high while
    VREG_OK is low, HOLD high through SETTLE and low after it.
    """
    parameters = corner_parameters(CORNER)
    supply = Supply(VDD_V, ramp_s)
    regulator = Regulator(parameters, supply, VDD_V)
    await power_up(dut, N)
    dut.VREG_OK.value = 0
    dut.RST_N.value = 1
    start_s = max(supply.time_at(LOCKOUT_V) - 1e-6, 0.0)
    if start_s > 0:
        await Timer(round(start_s * 1e12), unit="ps")

    plant = functools.partial(SupplyPlant, regulator=regulator, origin_s=start_s)
    loop = ModelLoop(dut, parameters, N, plant_type=plant)
    loop.word_held = lambda: settle_idle(dut, loop)
    regulator.update(start_s, 1)
    vreg_ok = 0
    faults = []
    reset_edges = 0
    release_edge = None
    cycles = None
    for count in range(1, limit + 1):
        await loop.step()
        outputs = loop.outputs
        state, hold = outputs.get("STATE"), outputs.get("HOLD")

        # Check the edge against VREG_OK and SETTLE
        if not vreg_ok:
            reset_edges += 1
            if state != WAIT or (outputs.get("COARSE"), outputs.get("FINE")) != (32, 256) or hold != 1:
                faults.append(f"edge {count} with VREG_OK low: STATE {state}, HOLD {hold}")
        elif state in (WAIT, SETTLE) and hold != 1:
            faults.append(f"edge {count}: HOLD low in STATE {state}")
        elif state not in (WAIT, SETTLE):
            if release_edge is None:
                release_edge = count
            if hold != 0:
                faults.append(f"edge {count}: HOLD high in STATE {state}")

        # Close the loop through the regulator
        vreg_ok = int(regulator.update(start_s + loop.plant.time, int(dut.HOLD.value)))
        dut.VREG_OK.value = vreg_ok
        if count % 2500 == 0:
            dut._log.info("%.1f us: VDD %.4f V, VREG %.4f V, STATE %s", (start_s + loop.plant.time) * 1e6,
                          supply.vdd(start_s + loop.plant.time), regulator.vreg(start_s + loop.plant.time), state)
        if state in (TRACK, FAIL):
            cycles = count
            break

    released = regulator.released_s
    result = {"state": loop.outputs.get("STATE"), "lock": loop.outputs.get("LOCK"), "band": loop.outputs.get("COARSE"),
              "gain": loop.outputs.get("NORM_GAIN", 0) / 16, "faults": faults, "reset_edges": reset_edges,
              "settle_us": loop.settle_edges / F_REF * 1e6, "cycles": cycles,
              "release_vdd": supply.vdd(released) if released is not None else None,
              "vreg_error_mv": 1e3 * (regulator.vreg(start_s + loop.plant.time) - parameters.vreg_v),
              "unknowns": loop.unknowns, "loop": loop, "regulator": regulator, "supply": supply}
    dut._log.info("ramp %.0f us: %d edges in reset, SETTLE %.2f us, released at VDD %s V, VREG %+.2f mV off its "
                  "level, band %s, NORM_GAIN %.1f, STATE %s, LOCK %s after %s cycles", ramp_s * 1e6, reset_edges,
                  result["settle_us"], f"{result['release_vdd']:.4f}" if released is not None else "none",
                  result["vreg_error_mv"], result["band"], result["gain"], result["state"], result["lock"], cycles)
    return result


def started(result):
    assert not result["unknowns"], f"unknown outputs {result['unknowns'][:3]}"
    assert not result["faults"], "; ".join(result["faults"][:5])
    assert result["state"] == TRACK and result["lock"] == 1, f"STATE {result['state']}, LOCK {result['lock']}"
    assert result["release_vdd"] is not None


async def settled_start(dut):
    if "result" not in settled:
        dut._log.info("settled supply at %.3f V", VDD_V)
        settled["result"] = await supply_start(dut, 0.0, 1500)
        started(settled["result"])
    return settled["result"]


async def ramp_case(dut, ramp_s, limit):
    reference = await settled_start(dut)
    result = await supply_start(dut, ramp_s, limit)
    started(result)
    error = result["gain"] / reference["gain"] - 1
    dut._log.info("ramp %.0f us against the settled supply: band %d and %d, NORM_GAIN %+.2f%%, SETTLE %.2f "
                  "and %.2f us", ramp_s * 1e6, result["band"], reference["band"], 100 * error, result["settle_us"],
                  reference["settle_us"])
    assert result["reset_edges"] > 200, "VREG_OK rose too early to check the reset"
    assert result["release_vdd"] >= VDD_V - 1e-4, f"HOLD released at VDD {result['release_vdd']:.4f} V"
    assert result["band"] == reference["band"], "the band differs from the settled supply's"
    assert abs(error) <= GAIN_LIMIT, f"NORM_GAIN {100 * error:+.2f}% off the settled supply's"


@cocotb.test()
async def supply_ramp_10us(dut):
    """A 10 us VDD ramp at ff with VREG_OK at the lockout: the logic holds in reset until VREG_OK,
    SETTLE keeps HOLD high until the ramp has ended, and the band and NORM_GAIN match the
    settled supply's (R42)."""
    await ramp_case(dut, 10e-6, 3000)


@cocotb.test()
async def supply_ramp_1ms(dut):
    """A 1 ms VDD ramp at ff, as the 10 us one. SETTLE holds through the last 116 us of the ramp,
    where the ring moves about 4 MHz/us; the TDC word is held between SETTLE's readings."""
    await ramp_case(dut, 1e-3, 40000)


@cocotb.test()
async def supply_step_after_lock(dut):
    """A 35 mV VDD step down after lock at ff leaves VREG_OK high and HOLD low, so the step reaches
    VREG only through the reference filter, and LOCK holds in TRACK for 10 us (R29, R42)."""
    result = await supply_start(dut, 0.0, 1500)
    started(result)
    loop, regulator, supply = result["loop"], result["regulator"], result["supply"]
    origin_s = loop.plant.origin_s
    await loop.run(64)
    step_s = origin_s + loop.plant.time
    supply.step(step_s, STEP_V)
    vreg_before = regulator.vreg(step_s)
    dut._log.info("VDD steps from %.3f to %.3f V", VDD_V, VDD_V + STEP_V)

    faults = []
    worst = 0.0
    for count in range(1, STEP_CYCLES + 1):
        await loop.step()
        ok = regulator.update(origin_s + loop.plant.time, int(dut.HOLD.value))
        dut.VREG_OK.value = int(ok)
        outputs = loop.outputs
        worst = max(worst, abs(signed_cycles(outputs["PHE"])) * loop.tdc_steps())
        if not ok or outputs.get("HOLD") != 0 or outputs.get("LOCK") != 1 or outputs.get("STATE") in (BAND, SETTLE):
            faults.append(f"edge {count}: VREG_OK {int(ok)}, HOLD {outputs.get('HOLD')}, LOCK {outputs.get('LOCK')}, "
                          f"STATE {outputs.get('STATE')}")
    moved = regulator.vreg(origin_s + loop.plant.time) - vreg_before
    dut._log.info("10 us after the step: VREG moved %+.3f mV, VREG_OK %d, HOLD %d, STATE %d, band %d, peak |PHE| "
                  "%.2f TDC steps", 1e3 * moved, int(regulator.ok), loop.outputs["HOLD"], loop.outputs["STATE"],
                  loop.outputs["COARSE"], worst)
    assert not loop.unknowns
    assert not faults, "; ".join(faults[:5])
