"""Logic top around the model's plant"""
import dataclasses
import math
from pathlib import Path

import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.parameters import BANDS, FINE_CODES, FINE_MID, Parameters
from model.plant import Plant, retimer_skew

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
REF_PERIOD_PS = 4000
TDC_DELAY_PS = 150
PHV_BEFORE_CKR_PS = 20
PHASE_BITS = 18
PHASE_LSB = 2.0 ** -12
OUTPUTS = ("COARSE", "FINE", "LOCK", "CAL_FAIL", "ACQ_FAIL", "REF_LOSS", "CFG_ERR", "HOLD", "PHE", "STATE",
           "NORM_GAIN", "PRDATA", "PREADY", "PSLVERR")

WAIT, BAND, GAIN, START, ACQUIRE, TRACK, FAIL, OPEN, SETTLE = range(9)


def corner_parameters(corner):
    """Block parameters of a corner, as the model bench wrote them, with the corner's retimer skew."""
    parameters = Parameters.from_json(CASES / f"logic_parameters_{corner}.json")
    skew, _ = retimer_skew(corner, parameters)
    return dataclasses.replace(parameters, retimer_skew_s=skew)


def signed_cycles(raw):
    """PHE word (S6.12) in cycles."""
    if raw >= 1 << (PHASE_BITS - 1):
        raw -= 1 << PHASE_BITS
    return raw * PHASE_LSB


def nearest_band(parameters, target_hz):
    """Band whose mid frequency is nearest the target, with its margin over the runner-up in Hz."""
    errors = np.abs(np.array(parameters.band_mid_hz) - target_hz)
    order = np.argsort(errors)
    return int(order[0]), float(errors[order[1]] - errors[order[0]])


def period_slope(parameters, target_hz):
    """Period per fine LSB of the measured band nearest the target."""
    band = min(parameters.band_tables, key=lambda number: abs(parameters.frequency(number, FINE_MID) - target_hz))
    codes, periods = parameters.table(band)
    return float((periods[-1] - periods[0]) / (codes[-1] - codes[0]))


def spaced_bands(parameters, target_hz, band, position, overlap, carry=0.0):
    """The corner's fine gain on evenly spaced bands of a chosen overlap.

    The target sits `position` of the way from band's mid frequency to the next
    band's. carry adds that fraction of a band step to the 31 to 32 boundary, as
    the binary coarse bank does.
    """
    slope = period_slope(parameters, target_hz)
    spacing = (1 - overlap) * FINE_CODES

    def load(number, fine):
        return number * spacing + (carry * spacing if number >= BANDS // 2 else 0.0) + fine

    step = load(band + 1, FINE_MID) - load(band, FINE_MID)
    base = 1 / target_hz - (load(band, FINE_MID) + position * step) * slope
    if base + load(0, 0) * slope <= 0:
        raise ValueError("the spaced bands reach a period at or below zero")
    tables = {number: [[0.0, 1 / (base + load(number, 0) * slope)],
                       [FINE_CODES - 1.0, 1 / (base + load(number, FINE_CODES - 1) * slope)]]
              for number in range(BANDS)}
    mids = [1 / (base + load(number, FINE_MID) * slope) for number in range(BANDS)]
    extra = dict(parameters.extra, spaced={"overlap": overlap, "position": position, "carry": carry})
    return dataclasses.replace(parameters, band_mid_hz=mids, band_tables=tables, extra=extra)


def spaced_home(parameters, target_hz, band, overlap, positions, carry=0.0):
    """Highest band up to band on which evenly spaced bands keep a positive period at every position."""
    for home in range(band, -1, -1):
        try:
            for position in positions:
                spaced_bands(parameters, target_hz, home, position, overlap, carry)
        except ValueError:
            continue
        return home
    raise ValueError(f"no band keeps the spaced bands' periods positive at {overlap:.0%} overlap")


def scaled_bands(parameters, factor):
    """The corner's bands with every frequency multiplied by factor."""
    tables = {band: [[fine, hz * factor] for fine, hz in points] for band, points in parameters.band_tables.items()}
    mids = [hz * factor for hz in parameters.band_mid_hz]
    return dataclasses.replace(parameters, band_mid_hz=mids, band_tables=tables)


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


def thermometer(since_rise_s, period_s, step_s, taps=80):
    """TDC word as the model's plant forms it: bit k holds CKV k steps before FREF."""
    fraction = (since_rise_s - np.arange(taps) * step_s) / period_s % 1.0
    bits = np.packbits((fraction < 0.5)[::-1], bitorder="big")
    return int.from_bytes(bits.tobytes(), "big") >> (len(bits) * 8 - taps)


def now_ps():
    return get_sim_time("ps")


async def wait_until(time_ps):
    delay = int(round(time_ps - now_ps()))
    if delay > 0:
        await Timer(delay, unit="ps")


class ModelLoop:
    """Close the logic top around the plant, one reference cycle a step.

    Each step drives the TDC word 150 ps after FREF, the count before CKR, and CKR at
    the second rising CKV edge after the retimer's decision, as the retimer makes it.
    The plant's FREF is the TDC's sampling instant, and the retimer decides skew_s
    after it (the corner's figure unless given). The codes read
    after that edge go to the plant from CKR on. PHV holds the count taken once a
    cycle, and DIV64 follows the running count's bit 5, so it keeps clocking the
    watchdog while FREF is stopped. While word_held() is true the TDC word of the last
    cycle stays on TDC_Q, which long runs use where the logic reads no word.
    """

    def __init__(self, dut, parameters, n, phase=0.3, drift=None, skew_s=None, plant_type=Plant):
        self.dut = dut
        self.parameters = parameters
        self.skew_s = parameters.retimer_skew_s if skew_s is None else skew_s
        self.plant = plant_type(parameters, n, *self.codes_now(), phase=phase, drift=drift, words=False,
                                skew_s=self.skew_s)
        self.word_held = None
        self.origin_ps = now_ps()
        self.fref = True
        self.unknowns = []
        self.cycles = 0
        self.edges = 0
        self.settle_edges = 0
        self.outputs = {}
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.word = None

    def codes_now(self):
        value = self.dut.COARSE.value, self.dut.FINE.value
        if not all(item.is_resolvable for item in value):
            return 32, FINE_MID
        return int(value[0]), int(value[1])

    def tdc_steps(self):
        """CKV period in TDC steps at the present code."""
        frequency = self.plant.frequency(self.plant.code, self.plant.time)
        return 1 / (frequency * self.parameters.tdc_step_s)

    def phe_steps(self):
        return signed_cycles(self.outputs["PHE"]) * self.tdc_steps()

    def flips(self, start_ps, start_phase, end_ps, end_phase):
        """DIV64 writes wherever the running count's bit 5 changes between two times."""
        events = []
        for multiple in range(math.floor((start_phase - 0.5) / 32) + 1, math.floor((end_phase - 0.5) / 32) + 1):
            fraction = (32 * multiple + 0.5 - start_phase) / (end_phase - start_phase)
            events.append((start_ps + fraction * (end_ps - start_ps), self.writer("DIV64", multiple % 2)))
        return events

    def writer(self, name, value):
        def write():
            getattr(self.dut, name).value = value
        return write

    def write_word(self, word):
        def write():
            if word != self.word:
                self.dut.TDC_Q.value = word
                self.word = word
        return write

    async def play(self, events):
        for time_ps, write in sorted(events, key=lambda event: event[0]):
            await wait_until(time_ps)
            write()

    def read(self):
        """Take the outputs after a CKR edge; False when one is unknown."""
        values = {name: handle.value for name, handle in self.handles.items()}
        bad = [name for name, value in values.items() if not value.is_resolvable]
        if bad:
            self.unknowns.append((self.edges, bad))
            return False
        self.outputs = {name: int(value) for name, value in values.items()}
        if self.outputs["STATE"] == SETTLE:
            self.settle_edges += 1
        return True

    async def step(self):
        """One reference period, with or without a FREF edge."""
        plant = self.plant
        start_ps = self.origin_ps + plant.time * 1e12
        start_phase = plant.clean_phase
        old = plant.frequency(plant.code, plant.time)
        codes = self.codes_now()
        if not self.fref:
            plant.step(*codes)
            end_ps = self.origin_ps + plant.time * 1e12
            await self.play(self.flips(start_ps, start_phase, end_ps, plant.clean_phase))
            await wait_until(end_ps)
            self.cycles += 1
            return

        # Deliver the TDC word and the count
        sample = plant.sample()
        ckr_s = min(max(sample.edge_s - sample.fref_s + sample.period_s, 0.0), plant.ref_period)
        ckr_ps = start_ps + ckr_s * 1e12
        ckr_phase = start_phase + old * ckr_s
        count_ps = ckr_ps - PHV_BEFORE_CKR_PS
        events = self.flips(start_ps, start_phase, count_ps, ckr_phase - PHV_BEFORE_CKR_PS * 1e-12 * old)
        if self.word_held is None or not self.word_held():
            word = thermometer(sample.since_rise_s, sample.period_s, self.parameters.tdc_step_s)
            events.append((start_ps + TDC_DELAY_PS, self.write_word(word)))
        events.append((count_ps + 0.5, self.writer("PHV", sample.phv)))
        await self.play(events)

        # Clock the logic and take its codes
        await wait_until(ckr_ps)
        self.dut.CKR.value = 1
        await Timer(1, unit="ps")
        self.edges += 1
        if self.read():
            codes = self.outputs["COARSE"], self.outputs["FINE"]
        else:
            codes = self.codes_now()
        plant.step(*codes)
        end_ps = self.origin_ps + plant.time * 1e12
        events = self.flips(ckr_ps, ckr_phase, end_ps, plant.clean_phase)
        events.append((ckr_ps + plant.ref_period * 0.5e12, self.writer("CKR", 0)))
        await self.play(events)
        await wait_until(end_ps)
        self.cycles += 1

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_to(self, states, limit):
        """Step until STATE is one of states; return the steps taken, or None."""
        for count in range(1, limit + 1):
            await self.step()
            if self.outputs.get("STATE") in states:
                return count
        return None

    async def run_to_lock(self, limit):
        for count in range(1, limit + 1):
            await self.step()
            if self.outputs.get("LOCK") == 1:
                return count
        return None
