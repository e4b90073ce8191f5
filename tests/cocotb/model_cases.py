"""Logic top cases around the model"""
import dataclasses
import functools
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer

from model.parameters import ParameterError
from model.plant import Plant, VregRamp, skew_sweep
from plant_loop import (FAIL, START, TRACK, WAIT, ModelLoop, corner_parameters, nearest_band, now_ps,
                        scaled_bands, spaced_bands, spaced_home)
from register_cases import access

N_ADDR = 0x00
STATUS_ADDR = 0x18
CFG_ERR_BIT = 1 << 3
F_REF = 250e6
LOCK_LIMIT_US = 2.0
LOCK_DROP_STEPS = 8
BAND_MARGIN_HZ = 2e6
GAIN_LIMIT_PCT = 8.0
FINE_CODES = 512
FINE_MID = 256
TRACK_LOW = 32
TRACK_HIGH = 479
PRESET_CODES = 2
FAST_REF_HZ = 500e6
FAIL_HELD_US = 6.0

# Supply drift at the rate of the first drift case
# The whole window in 20 us lost LOCK at ff, and VREG reaches the supply only through
# the reference filter, which moves it far more slowly than either rate.
DRIFT_RANGES = 1.5
DRIFT_TIME_S = 20e-6
START_PHASES = 8
PHASE_RUNS = tuple((corner, int(n)) for corner, n in
                   (item.split(":") for item in os.environ.get("LOGIC_PHASE_RUNS", "tt:10").split(",")))
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))
SWEEP_CORNERS = os.environ.get("LOGIC_SWEEP_CORNERS", "tt").split(",")


class Record:
    """Checks and figures of one case, kept in the results file as they are made."""

    entries = []

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.failed = []

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.dut._log.info("%s %s: %s %s", "pass" if passed else "FAIL", self.case, name, detail)
        self.entries.append({"case": self.case, "check": name, "passed": passed, "detail": detail})
        if not passed:
            self.failed.append(name)
        self.save()

    def figure(self, name, value):
        self.dut._log.info("%s: %s = %.6g", self.case, name, value)
        self.entries.append({"case": self.case, "figure": name, "value": float(value)})
        self.save()

    def unknowns(self, loop):
        """Count unknown outputs seen on CKR edges from reset on."""
        count = sum(len(names) for _, names in loop.unknowns)
        first = loop.unknowns[0] if loop.unknowns else None
        self.entries.append({"case": self.case, "unknowns": count})
        self.check("no unknown output from the first CKR", count == 0,
                   f"first on edge {first[0]}: {', '.join(first[1])}" if first else "")

    def save(self):
        RESULTS.write_text(json.dumps(self.entries, indent=1) + "\n")

    def finish(self):
        assert not self.failed, f"{self.case}: failed {', '.join(self.failed)}"


async def power_up(dut, n):
    """Inputs at rest, the bus reset, N written, RST_N still low."""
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
    await Timer(10, unit="ns")
    dut.PRESETN.value = 1
    _, error = await access(dut, N_ADDR, n)
    assert error == 0, f"write of N = {n} refused"


async def release(dut, loop, cycles=2):
    """Run a few CKR edges in reset, then release RST_N."""
    await loop.run(cycles)
    dut.RST_N.value = 1


def lock_checks(record, loop, target_hz, cycles, bands=None):
    """Calibration and lock after a start from reset.

    The lock time counts from the release of reset and includes SETTLE, whose own time is
    recorded beside it. The 2 us limit applies from the end of SETTLE, where calibration
    starts, because SETTLE lasts as long as the supply takes to settle. The band is judged
    on the mid frequencies of bands (parameters), the loop's own unless given.
    """
    outputs = loop.outputs
    settle_edges = loop.settle_edges
    band, margin = nearest_band(bands or loop.parameters, target_hz)
    record.check("reaches TRACK with LOCK", cycles is not None and outputs.get("STATE") == TRACK
                 and outputs.get("LOCK") == 1, f"state {outputs.get('STATE')} after {cycles} cycles")
    record.check("no CAL_FAIL", outputs.get("CAL_FAIL") == 0)
    chosen = outputs.get("COARSE")
    record.check("band with the nearest mid frequency", chosen == band or margin < BAND_MARGIN_HZ,
                 f"band {chosen}, nearest {band} by {margin / 1e6:.2f} MHz")
    record.check("HOLD low after SETTLE", outputs.get("HOLD") == 0 and settle_edges > 0,
                 f"HOLD {outputs.get('HOLD')}, {settle_edges} edges in SETTLE")
    if cycles is not None:
        record.figure("lock_us", cycles / F_REF * 1e6)
        record.figure("settle_us", settle_edges / F_REF * 1e6)
        after = (cycles - settle_edges) / F_REF * 1e6
        record.check("lock within 2 us of the end of SETTLE", after <= LOCK_LIMIT_US, f"{after:.2f} us")


async def held_lock(record, loop, cycles):
    """LOCK holds over some cycles; return the peak |PHE| in TDC steps."""
    worst = 0.0
    dropped = None
    for cycle in range(cycles):
        await loop.step()
        worst = max(worst, abs(loop.phe_steps()))
        if loop.outputs.get("LOCK") != 1 and dropped is None:
            dropped = cycle
    record.check(f"LOCK held for {cycles} cycles", dropped is None, f"fell on cycle {dropped}")
    return worst


def preset_window(overlap):
    """Fine codes where calibration may leave the preset of a reachable target.

    Bands that overlap by a share o of the fine range lie (1 - o) of the range apart, so a
    target midway between two band middles sits (1 - o) / 2 of the range from the nearer one.
    The window is 0.5 +- (1 - o) / 2 of the range, widened on each side by the two codes to
    which the gain cases hold the preset, and kept inside band tracking's thresholds.
    """
    half = (1 - overlap) / 2 * FINE_CODES
    return (max(math.floor(FINE_MID - half) - PRESET_CODES, TRACK_LOW),
            min(math.ceil(FINE_MID + half) + PRESET_CODES, TRACK_HIGH))


def norm_gain_error(loop):
    """Error of NORM_GAIN against fREF over the plant's local fine gain at its present time, in percent."""
    coarse, fine = loop.plant.code
    when = loop.plant.time
    gain = (loop.plant.frequency((coarse, fine + 1), when) - loop.plant.frequency((coarse, fine - 1), when)) / 2
    return 100 * (loop.outputs["NORM_GAIN"] / 16 * abs(gain) / F_REF - 1)


@cocotb.test()
async def reset_to_lock(dut):
    """Each corner's band table and gains at N = 8, 10 and 12, from reset to lock with no unknown output."""
    failed = []
    for corner in ("tt", "ss", "ff"):
        parameters = corner_parameters(corner)
        for n in (8, 10, 12):
            record = Record(dut, f"reset_{corner}_n{n}")
            await power_up(dut, n)
            loop = ModelLoop(dut, parameters, n)
            await release(dut, loop)
            cycles = await loop.run_to_lock(1200)
            if cycles is not None:
                cycles = await loop.run_to((TRACK,), 40) and cycles
            lock_checks(record, loop, n * F_REF, cycles)
            if loop.outputs.get("LOCK") == 1:
                error = norm_gain_error(loop)
                record.figure("norm_gain_error_pct", error)
                record.check("NORM_GAIN within 8%", abs(error) <= GAIN_LIMIT_PCT, f"{error:+.2f}%")
                worst = await held_lock(record, loop, 32)
                record.figure("peak_phe_steps", worst)
            record.unknowns(loop)
            failed += record.failed
    assert not failed, f"failed {', '.join(failed)}"


@cocotb.test()
async def starting_phase(dut):
    """From reset to lock from eight starting phases of CKV against FREF, with the retimer deciding
    apart from the TDC's sampling instant (C1), and LOCK held for 32 cycles. Where the corner's skew
    was measured every phase runs with it, and elsewhere the phases take the sweep's skews in turn."""
    failed = []
    for corner, n in PHASE_RUNS:
        parameters = corner_parameters(corner)
        skews = skew_sweep(corner, parameters)
        for index in range(START_PHASES):
            phase = index / START_PHASES
            skew, source = skews[index % len(skews)]
            record = Record(dut, f"phase_{corner}_n{n}_{index}")
            await power_up(dut, n)
            loop = ModelLoop(dut, parameters, n, phase=phase, skew_s=skew)
            await release(dut, loop)
            cycles = await loop.run_to_lock(1200)
            if cycles is not None:
                cycles = await loop.run_to((TRACK,), 40) and cycles
            record.figure("start_phase", phase)
            record.figure("skew_ps", skew * 1e12)
            lock_checks(record, loop, n * F_REF, cycles)
            error = norm_gain_error(loop) if "NORM_GAIN" in loop.outputs else math.inf
            if math.isfinite(error):
                record.figure("norm_gain_error_pct", error)
            record.check("NORM_GAIN within 8%", abs(error) <= GAIN_LIMIT_PCT, f"{error:+.2f}%")
            if loop.outputs.get("LOCK") == 1:
                await held_lock(record, loop, 32)
            dut._log.info("%s: phase %.3f, skew %+.1f ps (%s), NORM_GAIN error %+.2f%%, lock cycle %s",
                          record.case, phase, skew * 1e12, source, error, cycles)
            record.unknowns(loop)
            failed += record.failed
    assert not failed, f"failed {', '.join(failed)}"


@cocotb.test()
async def target_across_a_band(dut):
    """Targets swept across one band spacing at 40% and 25% overlap calibrate with no CAL_FAIL, with
    the preset within 0.5 +- (1 - overlap) / 2 of the fine range and inside codes 32 to 479 (R5)."""
    failed = []
    for corner, overlap, n in ((corner, overlap, n) for corner in SWEEP_CORNERS for overlap in (0.40, 0.25)
                               for n in (8, 12)):
        parameters = corner_parameters(corner)
        target = n * F_REF
        # Move the target's band down until band 0 keeps a positive period at this overlap
        positions = (0.2, 0.5, 0.8)
        home = spaced_home(parameters, target, nearest_band(parameters, target)[0], overlap, positions)
        for position in positions:
            prefix = "sweep" if corner == "tt" else f"sweep_{corner}"
            record = Record(dut, f"{prefix}_{round(overlap * 100)}_n{n}_{position:.1f}")
            spaced = spaced_bands(parameters, target, home, position, overlap)
            await power_up(dut, n)
            loop = ModelLoop(dut, spaced, n)
            await release(dut, loop)
            cycles = await loop.run_to((START, FAIL), 900)
            outputs = loop.outputs
            band, margin = nearest_band(spaced, target)
            record.check("reaches START", cycles is not None and outputs.get("STATE") == START,
                         f"state {outputs.get('STATE')}")
            record.check("no CAL_FAIL", outputs.get("CAL_FAIL") == 0)
            record.check("band with the nearest mid frequency",
                         outputs.get("COARSE") == band or margin < BAND_MARGIN_HZ,
                         f"band {outputs.get('COARSE')}, nearest {band}")
            low, high = preset_window(overlap)
            preset = outputs.get("FINE", -1)
            record.check(f"preset within {low} to {high}", low <= preset <= high, f"FINE {preset}")
            failed += record.failed
    assert not failed, f"failed {', '.join(failed)}"


@cocotb.test()
async def reference_outside_every_band(dut):
    """A DCO that is too fast or too slow for the target raises CAL_FAIL and parks the codes, and so
    does a reference above every band, which must hold FAIL without a reference loss."""
    parameters = corner_parameters("tt")
    failed = []
    raised = []
    for side, n, factor in (("low", 8, 1.9), ("high", 12, 0.55)):
        record = Record(dut, f"outside_{side}")
        bands = scaled_bands(parameters, factor)
        await power_up(dut, n)
        loop = ModelLoop(dut, bands, n)
        await release(dut, loop)
        cycles = await loop.run_to((TRACK, FAIL), 800)
        await loop.run(8)
        outputs = loop.outputs
        record.check("CAL_FAIL raised", outputs.get("CAL_FAIL") == 1, f"state {outputs.get('STATE')} after {cycles}")
        record.check("codes parked at mid", (outputs.get("COARSE"), outputs.get("FINE")) == (32, 256))
        record.check("LOCK low", outputs.get("LOCK") == 0)
        record.unknowns(loop)
        raised.append(outputs.get("CAL_FAIL") == 1)
        failed += record.failed
    record, held = await reference_above_every_band(dut, parameters)
    raised.append(held)
    failed += record.failed
    Record(dut, "outside").figure("cal_fail_flag", int(all(raised)))
    assert not failed, f"failed {', '.join(failed)}"


async def reference_above_every_band(dut, parameters, n=12):
    """The tt bands with the reference at FAST_REF_HZ, so that N asks for more than band 0 gives.

    The parked DCO then runs about 16 CKR edges a DIV64 period. Returns the case's record
    and whether FAIL, CAL_FAIL and no REF_LOSS all hold at the end.
    """
    record = Record(dut, "outside_fast_reference")
    await power_up(dut, n)
    loop = ModelLoop(dut, dataclasses.replace(parameters, ref_hz=FAST_REF_HZ), n)
    await release(dut, loop)
    released_ps = now_ps()
    cycles = await loop.run_to((TRACK, FAIL), 3000)

    # Hold until FAIL_HELD_US after reset, counting edges that left FAIL or saw a loss
    left, losses = 0, 0
    while now_ps() - released_ps < FAIL_HELD_US * 1e6:
        await loop.step()
        left += loop.outputs.get("STATE") != FAIL
        losses += loop.outputs.get("REF_LOSS") == 1
    outputs = loop.outputs
    held_us = (now_ps() - released_ps) * 1e-6
    record.check("STATE FAIL", outputs.get("STATE") == FAIL,
                 f"state {outputs.get('STATE')} {held_us:.2f} us after reset, first FAIL after {cycles} cycles")
    record.check("CAL_FAIL raised", outputs.get("CAL_FAIL") == 1)
    record.check("REF_LOSS low", outputs.get("REF_LOSS") == 0)
    record.check("FAIL held with no reference loss", cycles is not None and left == 0 and losses == 0,
                 f"{left} edges out of FAIL and {losses} with REF_LOSS after the first FAIL")
    record.check("codes parked at mid", (outputs.get("COARSE"), outputs.get("FINE")) == (32, 256))
    record.unknowns(loop)
    held = outputs.get("STATE") == FAIL and outputs.get("CAL_FAIL") == 1 and outputs.get("REF_LOSS") == 0
    return record, held


async def lock_up(dut, record, parameters, n, drift=None, plant_type=Plant, bands=None):
    await power_up(dut, n)
    loop = ModelLoop(dut, parameters, n, drift=drift, plant_type=plant_type)
    await release(dut, loop)
    cycles = await loop.run_to((TRACK, FAIL), 1200)
    lock_checks(record, loop, n * F_REF, cycles, bands)
    return loop, cycles is not None and loop.outputs.get("LOCK") == 1


def skipped(record, loop, what):
    """Record the rest of a case as failed when its start did not lock."""
    record.check(what, False, "not run, because the loop did not lock")
    record.unknowns(loop)
    record.finish()


class FallWatch:
    """Time of the first fall of a signal after start."""

    def __init__(self, signal):
        self.time_ps = None
        self.task = cocotb.start_soon(self.watch(signal))

    async def watch(self, signal):
        await FallingEdge(signal)
        self.time_ps = now_ps()


@cocotb.test()
async def reference_stopped(dut):
    """FREF stopped 1 us after lock drops LOCK within 150 ns and raises REF_LOSS, and the loop
    relocks within 2 us of its return (R10)."""
    record = Record(dut, "fref_stop")
    loop, locked = await lock_up(dut, record, corner_parameters("tt"), 10)
    if not locked:
        return skipped(record, loop, "reference stopped after lock")
    await loop.run(250)
    record.check("LOCK before the stop", loop.outputs.get("LOCK") == 1)

    # Stop FREF while the DCO runs on
    watch = FallWatch(dut.LOCK)
    stop_ps = now_ps()
    loop.fref = False
    await loop.run(250)
    fall_ns = (watch.time_ps - stop_ps) / 1e3 if watch.time_ps is not None else math.inf
    record.figure("lock_fall_ns", fall_ns if math.isfinite(fall_ns) else -1)
    record.check("LOCK falls within 150 ns", fall_ns <= 150, f"{fall_ns:.1f} ns")
    record.check("REF_LOSS raised", int(dut.REF_LOSS.value) == 1)

    # Restore it and relock
    loop.fref = True
    cycles = await loop.run_to_lock(500)
    cycles = cycles and await loop.run_to((TRACK,), 40) and cycles
    record.check("REF_LOSS cleared", loop.outputs.get("REF_LOSS") == 0)
    record.check("HOLD low through the loss", int(dut.HOLD.value) == 0 and loop.outputs.get("HOLD") == 0)
    record.check("relock within 2 us", cycles is not None, f"{cycles} cycles")
    if cycles is not None:
        record.figure("relock_us", cycles / F_REF * 1e6)
    record.unknowns(loop)
    record.finish()


@cocotb.test()
async def power_down_pulse(dut):
    """A PD pulse during lock resets the logic at once, and it calibrates and relocks after it."""
    record = Record(dut, "pd_pulse")
    loop, locked = await lock_up(dut, record, corner_parameters("tt"), 10)
    if not locked:
        return skipped(record, loop, "PD pulse after lock")
    await loop.run(64)

    # Pulse PD with the reference running
    dut.PD.value = 1
    await Timer(1, unit="ps")
    record.check("LOCK low at once", int(dut.LOCK.value) == 0)
    record.check("HOLD high at once", int(dut.HOLD.value) == 1)
    await loop.run(50)
    outputs = loop.outputs
    record.check("codes at mid during PD", (outputs.get("COARSE"), outputs.get("FINE")) == (32, 256))
    record.check("LOCK low during PD", outputs.get("LOCK") == 0)
    record.check("HOLD high during PD", outputs.get("HOLD") == 1)

    # Release it and relock after SETTLE
    dut.PD.value = 0
    settled = loop.settle_edges
    cycles = await loop.run_to((TRACK,), 900)
    settle_edges = loop.settle_edges - settled
    after = (cycles - settle_edges) / F_REF * 1e6 if cycles is not None else math.inf
    record.check("relock within 2 us of the end of SETTLE", after <= LOCK_LIMIT_US and loop.outputs.get("LOCK") == 1,
                 f"{cycles} cycles, {settle_edges} in SETTLE")
    record.check("HOLD low after SETTLE", loop.outputs.get("HOLD") == 0)
    if cycles is not None:
        record.figure("relock_us", cycles / F_REF * 1e6)
        record.figure("relock_settle_us", settle_edges / F_REF * 1e6)
    record.unknowns(loop)
    record.finish()


class Ramp:
    """VREG rising from 80% of its level with a 150 ns time constant, seen by the DCO through KVREG."""

    def __init__(self, parameters, start=0.8, tau_s=150e-9):
        self.level = parameters.vreg_v
        self.gain = parameters.kvreg_hz_per_v
        self.start = start
        self.tau_s = tau_s

    def vreg(self, time):
        return self.level * (1 - (1 - self.start) * math.exp(-time / self.tau_s))

    def __call__(self, time):
        return self.gain * (self.vreg(time) - self.level)


@cocotb.test()
async def reset_during_vreg_ramp(dut):
    """RST_N released while VREG still rises: VREG_OK holds the logic, with STATE in WAIT, the
    codes at mid and HOLD high on every edge, until 100 ns after VREG passes 84% of its level,
    and the band is the one of the settled DCO (R10)."""
    record = Record(dut, "vreg_ramp")
    parameters = corner_parameters("tt")
    n = 10
    ramp = Ramp(parameters)
    await power_up(dut, n)
    dut.VREG_OK.value = 0
    loop = ModelLoop(dut, parameters, n, drift=ramp)
    dut.RST_N.value = 1

    # Raise VREG_OK 100 ns after VREG passes the comparator's trip
    trip_s = None
    ready = False
    held = []
    while loop.cycles < 400 and not ready:
        await loop.step()
        outputs = loop.outputs
        held.append(outputs.get("STATE") == WAIT and (outputs.get("COARSE"), outputs.get("FINE")) == (32, 256)
                    and outputs.get("HOLD") == 1 and outputs.get("CAL_FAIL") == 0)
        time = loop.plant.time
        if trip_s is None and ramp.vreg(time) >= 0.84 * ramp.level:
            trip_s = time
        ready = trip_s is not None and time - trip_s >= 100e-9
    first = held.index(False) if not all(held) else None
    record.check("held in reset while VREG_OK is low", held and first is None,
                 f"{len(held)} edges, first left on edge {first}")
    dut.VREG_OK.value = 1
    record.figure("vreg_at_ok_pct", 100 * ramp.vreg(loop.plant.time) / ramp.level)
    cycles = await loop.run_to((TRACK, FAIL), 1200)
    lock_checks(record, loop, n * F_REF, cycles)
    record.unknowns(loop)
    record.finish()


def bands_at_vreg(parameters, offset_v):
    """The band tables as the ring runs them at a VREG offset, through the measured VREG response."""
    def moved(hz):
        return 1 / parameters.vreg_period(1 / hz, offset_v)

    tables = {band: [[fine, moved(hz)] for fine, hz in points] for band, points in parameters.band_tables.items()}
    return dataclasses.replace(parameters, band_mid_hz=[moved(hz) for hz in parameters.band_mid_hz],
                               band_tables=tables)


@cocotb.test()
async def drift_across_the_carry(dut):
    """After lock near 3 GHz in band 31 at 25% overlap with VREG at the low end of the supply
    window, VREG moves across the whole window, and the ring follows through the ff corner's
    measured VREG response. The drift runs at 1.5 fine ranges every 20 us. Band tracking crosses
    the 31 to 32 boundary, 7.1% wider than the others, and the boundaries after it, LOCK holds
    with |PHE| under the 8-step drop level, and NORM_GAIN is within 8% after the drift (R18, R26,
    R34)."""
    record = Record(dut, "drift")
    n = 12
    target = n * F_REF
    base = corner_parameters("ff")
    if base.vreg_response is None:
        record.check("VREG response in the ff parameter table", False,
                     "logic_parameters_ff.json holds no vreg_response, which the model bench writes")
        return record.finish()
    low, high = base.vreg_response["offsets_v"][0], base.vreg_response["offsets_v"][-1]

    # Space the bands so that the target lies in band 31 at the low end of the window
    try:
        nominal = 1 / base.nominal_period(1 / target, low)
    except ParameterError as error:
        record.check("VREG response usable", False, str(error))
        return record.finish()
    parameters = spaced_bands(base, nominal, 31, 0.3, 0.25, carry=0.071)
    start = bands_at_vreg(parameters, low)
    fine_range = start.frequency(31, 0) - start.frequency(31, 511)
    ranges = (bands_at_vreg(parameters, high).frequency(31, 256) - start.frequency(31, 256)) / fine_range
    duration = DRIFT_TIME_S * ranges / DRIFT_RANGES
    ramp = VregRamp(low, high, duration)
    record.figure("fine_ranges", ranges)
    record.figure("ramp_us", duration * 1e6)
    dut._log.info("VREG %+.1f to %+.1f mV over %.1f us, %.2f fine ranges of %.1f MHz", low * 1e3, high * 1e3,
                  duration * 1e6, ranges, fine_range / 1e6)
    loop, locked = await lock_up(dut, record, parameters, n, plant_type=functools.partial(Plant, vreg=ramp),
                                 bands=start)
    record.check("locked in band 31", loop.outputs.get("COARSE") == 31, f"band {loop.outputs.get('COARSE')}")
    if not locked or loop.outputs.get("COARSE") != 31:
        return skipped(record, loop, "drift after lock in band 31")
    before = norm_gain_error(loop)
    record.figure("norm_gain_error_before_pct", before)

    # Drift across the window and follow the bands
    ramp.start_s = loop.plant.time
    bands = [loop.outputs.get("COARSE")]
    worst = 0.0
    dropped = None
    for cycle in range(round(duration * F_REF)):
        await loop.step()
        worst = max(worst, abs(loop.phe_steps()))
        if loop.outputs.get("COARSE") != bands[-1]:
            bands.append(loop.outputs.get("COARSE"))
            dut._log.info("cycle %d: band %d, FINE %d", cycle, bands[-1], loop.outputs.get("FINE"))
        if loop.outputs.get("LOCK") != 1 and dropped is None:
            dropped = cycle
    record.figure("peak_phe_steps", worst)
    record.figure("band_changes", len(bands) - 1)
    error = norm_gain_error(loop)
    record.figure("norm_gain_error_after_pct", error)
    record.check("NORM_GAIN within 8% after the drift", abs(error) <= GAIN_LIMIT_PCT, f"{error:+.2f}%")
    record.check("LOCK held through the drift", dropped is None, f"fell on cycle {dropped}")
    record.check("crosses 31 to 32", bands[:2] == [31, 32], f"bands {bands}")
    record.check("peak |PHE| under 8 TDC steps", worst < LOCK_DROP_STEPS, f"{worst:.2f} steps")
    record.unknowns(loop)
    record.finish()


@cocotb.test()
async def control_word_refused(dut):
    """Writes of N = 7 and 13 are refused with PSLVERR and CFG_ERR, and N keeps its value."""
    record = Record(dut, "registers")
    await power_up(dut, 10)
    for value in (7, 13):
        _, error = await access(dut, N_ADDR, value)
        record.check(f"N = {value} refused", error == 1)
        record.check(f"CFG_ERR after N = {value}", int(dut.CFG_ERR.value) == 1)
        word, _ = await access(dut, N_ADDR)
        record.check(f"N kept after {value}", word == 10, f"read {word}")
        await access(dut, STATUS_ADDR, CFG_ERR_BIT)
        await access(dut, STATUS_ADDR)
        record.check(f"CFG_ERR cleared after {value}", int(dut.CFG_ERR.value) == 0)
    record.finish()
