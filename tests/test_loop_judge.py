"""Loop bench figures from a run that the model made"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import cycles  # noqa: E402
from basalt_tick import spice  # noqa: E402
from loop import harness  # noqa: E402
from model import calibration  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.plant import Plant  # noqa: E402

N = 10
STEP = 9.7e-12
GAIN_HZ = -0.25e6
PRESET = 256
RATE = 2.5e9 - 0.3e6
CKR_DELAY = 36e-12
SAMPLE_DELAY = 50e-12
REFBUF_DELAY = 25e-12
SKEW = -51e-12
FIRST_FREF = 12.6e-9
SAMPLE_ROW = 3
VDD = 0.7
EDGE = 20e-12
FRACTION = 0.74


class RecordingPlant(harness.DelayedPlant):
    """Plant that keeps the phase, both rates and the CKR time of every reference period it runs."""

    def __init__(self, *args, **options):
        super().__init__(*args, **options)
        self.periods = []

    def step(self, coarse, fine):
        start, phase = self.time, self.clean_phase
        old = self.frequency(self.code, self.time)
        new = self.frequency((int(coarse), fine), self.time)
        sample = super().step(coarse, fine)
        self.periods.append((start, phase, old, new, self.ckr_times[-1]))
        return sample


def blocks(gain_code, frequency=RATE - GAIN_HZ * 4, fine=PRESET - 4):
    """Block figures that describe the model's run, with the DCO located four codes off the trimmed preset."""
    return cycles.Blocks(19, fine, frequency, GAIN_HZ, STEP, SAMPLE_DELAY, REFBUF_DELAY, CKR_DELAY, SKEW,
                         "test", gain_code, -0.24)


def model_run(gain_code, fraction=FRACTION):
    """Codes, PHE and CKV phase of the model from a CKV phase at the first sample, as a cycle run would make them."""
    law = lambda code: RATE + GAIN_HZ * (code - PRESET)  # noqa: E731
    parameters = harness.BenchLoop(law, STEP)
    plant = RecordingPlant(parameters, N, 19, PRESET, CKR_DELAY, phase=(fraction - RATE / harness.REF_HZ) % 1.0,
                           skew_s=SKEW)
    tdc = model_loop.Tdc(STEP, 1 / RATE)
    driver = calibration.Driver(plant, tdc)
    codes = []
    driver_cycle = driver.cycle

    def cycle(code):
        codes.append(code[1])
        return driver_cycle(code)

    driver.cycle = cycle
    phe, _ = calibration.track(driver, N, 19, PRESET, gain_code, cycles.CYCLES + 1)
    return plant, np.array(codes[1:]), phe


def ckv_edges(plant, shift, stop, beta=0.0):
    """Rising CKV edge times on the run's clock, with a phase modulation of beta radians at fREF."""
    edges = []
    for start, phase, old, new, ckr in plant.periods:
        end = phase + old * ckr + new * (harness.REF_PERIOD - ckr)
        turn = phase + old * ckr
        for count in range(math.floor(phase) + 1, math.floor(end) + 1):
            local = (count - phase) / old if count <= turn else ckr + (count - turn) / new
            edges.append(start + local + shift)
    edges = np.array(edges)
    before = edges[0] - np.arange(1, int((edges[0]) * RATE) + 1) / RATE
    edges = np.concatenate((before[::-1], edges))
    edges = edges - beta / (2 * np.pi) * np.sin(2 * np.pi * harness.REF_HZ * edges) / RATE
    return edges[(edges > EDGE) & (edges < stop)]


def square(t, rises):
    """Clock with linear edges of EDGE, high for the first half of each period."""
    index = np.clip(np.searchsorted(rises, t) - 1, 0, rises.size - 2)
    since = t - rises[index]
    half = (rises[index + 1] - rises[index]) / 2
    level = np.clip(0.5 + since / EDGE, 0, 1) - np.clip(0.5 + (since - half) / EDGE, 0, 1)
    level += np.clip(0.5 + (t - rises[index + 1]) / EDGE, 0, 1)
    return VDD * np.clip(level, 0, 1)


def write_run(folder, gain_code, beta=0.0, run_gain=None, fraction=FRACTION):
    """Harness log and waves of a cycle run made by the model, in the bench's formats."""
    plant, codes, phe = model_run(run_gain or gain_code, fraction)
    fref = FIRST_FREF - SAMPLE_ROW * harness.REF_PERIOD + harness.REF_PERIOD * np.arange(15)

    # Place the model's first sample on the FREF edge of the run's sample row
    shift = fref[SAMPLE_ROW] - harness.REF_PERIOD
    ckr = [period[4] for period in plant.periods]
    stop = fref[-1] + max(ckr) + 10e-12
    clock = ckv_edges(plant, shift, stop, beta)
    t = np.arange(0.0, stop, 2e-12)
    waves = np.column_stack((t, square(t, fref), t, square(t, clock)))
    np.savetxt(folder / "cycles_waves.txt", waves, fmt="%.9e")

    # Log one row for each CKR, the kept ones from the row after the sample's
    # The harness logs the CKV phase at its reference event, the TDC's start delay ahead of the sample.
    start_delay = blocks(gain_code).start_delay
    lines = [" ".join(harness.LOG_COLUMNS)]
    for row, edge in enumerate(fref):
        kept = row - SAMPLE_ROW - 1
        state = harness.TRACKING if kept >= 0 else 1
        error = phe[kept] if kept >= 0 else 0.0
        fine = codes[kept] if kept >= 0 else PRESET
        delay = ckr[min(max(row - SAMPLE_ROW, 0), len(ckr) - 1)]
        phase = (fraction - (start_delay + harness.BRIDGE_DELAY) * RATE) % 1.0 if row == SAMPLE_ROW else 0.0
        values = (row + 1, (edge + delay) * 1e12, 1, state, int(kept >= 0), error, error + 0.5, fine, 41.2,
                  (N * row + 7) % 64, phase)
        lines.append(" ".join(str(value) for value in values))
    (folder / "cycles_log.txt").write_text("\n".join(lines) + "\n")
    return phe


def judge(folder, gain_code):
    return cycles.judge(folder, "cycles_waves.txt", VDD, N, 1 / RATE, blocks(gain_code))


def test_a_run_made_by_the_model_agrees_with_it(tmp_path):
    gain = harness.norm_gain(GAIN_HZ)
    print("cycle run made by the model itself, with a -60 dBc reference spur on its CKV edges")
    phe = write_run(tmp_path, gain, beta=2 * 10 ** (-60 / 20))
    figures, preset = judge(tmp_path, gain)
    print(f"figures {figures}")
    assert preset == PRESET
    assert figures["phe_initial"] == pytest.approx(phe[0])
    assert figures["phe_initial"] == pytest.approx(-0.24, abs=0.025)
    assert figures["count_errors"] == 0
    assert figures["sign_ok"] == 1
    assert figures["agreement_pct"] < 1.0
    assert figures["spur_dbc"] == pytest.approx(-60, abs=1.0)


def test_a_run_with_another_loop_gain_disagrees(tmp_path):
    gain = harness.norm_gain(GAIN_HZ)
    print("cycle run made with 0.8 times the model's NORM_GAIN")
    write_run(tmp_path, gain, run_gain=int(gain * 0.8))
    figures, _ = judge(tmp_path, gain)
    print(f"agreement {figures['agreement_pct']:.1f}%")
    assert figures["agreement_pct"] == pytest.approx(20, abs=3)


def test_a_run_from_another_phase_than_logged_disagrees(tmp_path):
    gain = harness.norm_gain(GAIN_HZ)
    print("cycle run started 0.1 cycle away from the phase that the log shows")
    write_run(tmp_path, gain, fraction=FRACTION)
    log = (tmp_path / "cycles_log.txt").read_text().splitlines()
    fields = log[SAMPLE_ROW + 1].split()
    fields[-1] = str((float(fields[-1]) + 0.1) % 1.0)
    log[SAMPLE_ROW + 1] = " ".join(fields)
    (tmp_path / "cycles_log.txt").write_text("\n".join(log) + "\n")
    figures, _ = judge(tmp_path, gain)
    print(f"agreement {figures['agreement_pct']:.1f}%")
    assert figures["agreement_pct"] > 20


def test_a_run_with_a_missing_table_fails(tmp_path):
    gain = harness.norm_gain(GAIN_HZ)
    print("cycle run whose waves were not written")
    write_run(tmp_path, gain)
    (tmp_path / "cycles_waves.txt").unlink()
    with pytest.raises(spice.SimulationError):
        judge(tmp_path, gain)


def write_settle_log(folder, gain_code, cycles_kept, table, fraction=0.25):
    """Harness log of a settling run made by the model on an oscillator table.

    The harness logs the oscillator's phase as its bridge registers FREF, and the TDC
    sees each CKV edge half the oscillator bridge's ramp late.
    """
    parameters = harness.BenchLoop(lambda code: table[int(code)], STEP)
    rate = table[PRESET]
    plant = Plant(parameters, N, 19, PRESET, phase=(fraction - rate / harness.REF_HZ) % 1.0, words=False)
    tdc = model_loop.Tdc(STEP, 1 / rate)
    driver = calibration.Driver(plant, tdc)
    phases = [plant.clean_phase]
    codes = []
    driver_cycle = driver.cycle

    def cycle(code):
        codes.append(code[1])
        sample = driver_cycle(code)
        phases.append(plant.clean_phase)
        return sample

    driver.cycle = cycle
    phe, _ = calibration.track(driver, N, 19, PRESET, gain_code, cycles_kept)

    # Log the phase at the FREF edge ahead of each CKR, the kept rows from the row after the sample's
    lines = [" ".join(harness.LOG_COLUMNS)]
    for row in range(SAMPLE_ROW + 1 + cycles_kept):
        kept = row - SAMPLE_ROW - 1
        index = row - SAMPLE_ROW + 1
        phase = phases[index] if index >= 0 else phases[0] + index * rate / harness.REF_HZ
        values = (row + 1, row * 4000.0 + 1300.0, 1, harness.TRACKING if kept >= 0 else 1, int(kept >= 0),
                  phe[kept] if kept >= 0 else 0.0, 0.5, codes[kept + 1] if kept >= 0 else PRESET, 41.2,
                  (N * row) % 64, phase - rate * (SAMPLE_DELAY - harness.BRIDGE_DELAY - harness.CKV_EDGE / 2))
        lines.append(" ".join(repr(float(value)) if isinstance(value, float) else str(value) for value in values))
    (folder / "settle_log.txt").write_text("\n".join(lines) + "\n")
    return phe


def settle_judge(folder, gain, table):
    import settle
    return settle.judge(folder, N, STEP, STEP * table[PRESET], gain, table, 19, PRESET, 60, SAMPLE_DELAY)


def test_a_settling_run_made_by_the_model_agrees_with_it(tmp_path):
    table = 1 / (400e-12 + 0.04e-12 * (np.arange(512) - PRESET))
    gain = harness.norm_gain(-0.25e6)
    print("settling run made by the model itself on the oscillator table")
    phe = write_settle_log(tmp_path, gain, 60, table)
    figures = settle_judge(tmp_path, gain, table)
    print(f"figures {figures}")
    assert figures["phe_initial"] == pytest.approx(phe[0])
    assert figures["phe_initial"] == pytest.approx(0.25, abs=0.025)
    assert figures["cycles_run"] == 60
    assert figures["agreement_pct"] < 0.5
    assert 0 < figures["agreement_floor_pct"] < 30
    other = write_settle_log(tmp_path, int(gain * 0.8), 60, table)
    figures = settle_judge(tmp_path, gain, table)
    print(f"run made with 0.8 times the gain: {figures['agreement_pct']:.1f}%, first PHE {other[0]:.3f}")
    assert figures["agreement_pct"] == pytest.approx(20, abs=3)
