"""DCO measurement tests"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from basalt_tick import dco, mismatch, regulator_start, spice


def clock(frequency, stop, step=1e-12, duty=0.5, phase=0.0, vdd=0.7, edge=20e-12):
    """Trapezoidal clock on a jittered time grid, like a simulator's own steps."""
    generator = np.random.default_rng(7)
    t = np.cumsum(step * (0.5 + generator.random(int(stop / step * 1.1))))
    t = t[t < stop]
    position = (t * frequency + phase) % 1.0
    rise = edge * frequency
    high = duty
    v = np.where(position < rise, position / rise,
                 np.where(position < high, 1.0,
                          np.where(position < high + rise, 1.0 - (position - high) / rise, 0.0)))
    return t, vdd * v


def stepped_clock(frequencies, change, stop, step=1e-12, vdd=0.7):
    """Clock whose frequency steps from frequencies[0] to frequencies[1] at change, with continuous phase."""
    generator = np.random.default_rng(11)
    t = np.cumsum(step * (0.5 + generator.random(int(stop / step * 1.1))))
    t = t[t < stop]
    phase = np.where(t < change, t * frequencies[0], change * frequencies[0] + (t - change) * frequencies[1])
    return t, vdd * (0.5 + 0.5 * np.sin(2 * np.pi * phase))


def test_window_frequency_known_clock():
    print("window frequency of a 2.5 GHz clock")
    t, v = clock(2.5e9, 6e-9)
    frequency, edges = dco.window_frequency(t, v, 0.35, 1e-9, 5e-9)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert edges.size == 10


def test_window_frequency_ignores_duty_cycle():
    print("window frequency does not move with the duty cycle")
    for duty in (0.3, 0.7):
        t, v = clock(3.1e9, 5e-9, duty=duty)
        frequency, _ = dco.window_frequency(t, v, 0.35, 0.5e-9, 4.5e-9)
        assert frequency == pytest.approx(3.1e9, rel=1e-4)


def test_window_frequency_uses_rising_edges():
    print("rising edges only: inverted clock gives edges half a period later")
    t, v = clock(2.0e9, 4e-9, duty=0.3)
    _, rising = dco.window_frequency(t, v, 0.35, 0.2e-9, 3.8e-9)
    _, falling = dco.window_frequency(t, 0.7 - v, 0.35, 0.2e-9, 3.8e-9)
    offset = (falling[0] - rising[0]) % 500e-12
    assert offset == pytest.approx(0.3 * 500e-12, abs=1e-12)


def test_window_frequency_too_few_edges():
    print("a window holding one edge must fail")
    t, v = clock(1.0e9, 4e-9)
    with pytest.raises(dco.MeasurementError):
        dco.window_frequency(t, v, 0.35, 1.1e-9, 1.9e-9)


def test_window_frequency_garbled():
    print("a waveform holding NaN must fail")
    t, v = clock(2.0e9, 3e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        dco.window_frequency(t, v, 0.35, 0.0, 3e-9)


def test_slot_figures_follow_the_schedule():
    print("each slot reads its own frequency after a step")
    timing = dco.Timing(start=0.5e-9, settle=0.3e-9, blind_window=1.2e-9)
    schedule = dco.Schedule(timing, [(3, 0), (3, 511)])
    change = schedule.changes[1]
    t, v = stepped_clock((2.0e9, 3.0e9), change, schedule.stop)
    current = np.full(t.size, 1.5e-3)
    frequency, supply = dco.slot_figures(t, v, current, 0.35, schedule)
    assert frequency[0] == pytest.approx(2.0e9, rel=1e-3)
    assert frequency[1] == pytest.approx(3.0e9, rel=1e-3)
    assert supply == pytest.approx([1.5e-3, 1.5e-3])


def test_window_mean_known_answer():
    print("mean of a DC level plus a whole number of sine periods")
    t = np.sort(np.random.default_rng(3).uniform(0, 4e-9, 20000))
    t = np.concatenate(([0.0], t, [4e-9]))
    v = 2e-3 + 1e-3 * np.sin(2 * np.pi * 2.5e9 * t)
    assert dco.window_mean(t, v, 0.4e-9, 3.6e-9) == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(dco.MeasurementError):
        dco.window_mean(t, v, 3e-9, 5e-9)


def test_schedule_stretches_windows():
    print("windows stretch to the predicted periods and stay on the grid")
    timing = dco.Timing(start=1e-9, settle=0.6e-9, window=1e-9, cycles=2.5)
    schedule = dco.Schedule(timing, [(0, 0), (0, 511), (1, 511)], [0.2e-9, 0.8e-9, 0.5e-9])
    lengths = [end - begin for begin, end in schedule.windows]
    assert lengths == pytest.approx([1e-9, 2e-9, 1.25e-9])
    assert schedule.windows[0][0] == pytest.approx(1.6e-9)
    assert schedule.changes[1] == pytest.approx(2.6e-9)
    assert schedule.stop == pytest.approx(2.6e-9 + 2.6e-9 + 1.85e-9)
    with pytest.raises(ValueError):
        dco.Schedule(timing, [(0, 0), (0, 1), (0, 2)], [1e-9])


def test_schedule_waits_for_opened_plates():
    print("opening coarse switches adds settle time in proportion, closing adds none")
    timing = dco.Timing(start=0.0, settle=0.5e-9, blind_window=1e-9)
    closing = dco.Schedule(timing, [(31, 0), (63, 0)])
    half = dco.Schedule(timing, [(31, 0), (32, 0)])
    quarter = dco.Schedule(timing, [(47, 0), (48, 0)])
    settle = [s.windows[1][0] - s.changes[1] for s in (closing, half, quarter)]
    assert settle == pytest.approx([0.5e-9, 0.5e-9 + dco.PLATE_SETTLE, 0.5e-9 + dco.PLATE_SETTLE * 15 / 31],
                                   abs=10e-12)


def test_pwl_edges_on_changes():
    print("a code line changes only where its bit changes")
    timing = dco.Timing(start=0.0, settle=1e-9, blind_window=1e-9, edge=20e-12)
    schedule = dco.Schedule(timing, [(0, 0), (1, 0), (1, 0)])
    text = dco.pwl([0, 1, 1], schedule, 0.7)
    values = [float(x) for x in text.split()]
    assert values == pytest.approx([0, 0, 1.99e-9, 0, 2.01e-9, 0.7])


def test_bit_levels_lsb_first():
    print("bit 0 is the LSB of each code")
    levels = dco.bit_levels([(1, 256), (32, 1)])
    assert levels["COARSE0"] == [1, 0]
    assert levels["COARSE5"] == [0, 1]
    assert levels["FINE8"] == [1, 0]
    assert levels["FINE0"] == [0, 1]


@pytest.mark.parametrize("code", [(64, 0), (0, 512), (-1, 3), (1.5, 0), ("a", 0), (True, 0), (3,), "ab"])
def test_check_code_refuses_garbled(code):
    print(f"code {code!r} must be refused")
    with pytest.raises(ValueError):
        dco.check_code(code)


def test_band_sweep_moves_one_bank_a_step():
    print("band sweep: 128 codes, one bank moves at each step")
    codes = dco.band_sweep_codes()
    assert len(codes) == 128
    assert set(codes) == {(band, fine) for band in range(64) for fine in (0, 511)}
    for before, after in zip(codes[:-1], codes[1:]):
        assert (before[0] != after[0]) != (before[1] != after[1])


def model_frequency(code, top=3.3e9, bottom=1.2e9):
    return 1 / dco.Span(top, bottom).period(code)


def test_band_edges_round_trip():
    print("band edges come back from a shuffled sweep")
    codes = dco.band_sweep_codes()
    frequency = [model_frequency(code) for code in codes]
    order = np.random.default_rng(5).permutation(len(codes))
    top, bottom = dco.band_edges([codes[i] for i in order], [frequency[i] for i in order])
    assert top[0] == pytest.approx(3.3e9)
    assert bottom[63] == pytest.approx(1.2e9)
    assert np.all(np.diff(top) < 0)
    with pytest.raises(dco.MeasurementError):
        dco.band_edges(codes[:-1], frequency[:-1])


def test_overlap_known_answer():
    print("overlap of bands with known edges")
    top = [10.0, 9.0, 8.0]
    bottom = [8.0, 7.0, 6.0]
    assert dco.overlaps(top, bottom) == pytest.approx([50.0, 50.0])
    assert dco.overlaps([10.0, 9.5], [8.0, 7.5]) == pytest.approx([75.0])


def test_overlap_worst_in_both_orders():
    print("the smallest overlap is found first or last")
    first = dco.overlaps([10.0, 8.4, 7.4], [8.0, 7.0, 6.0])
    last = dco.overlaps([10.0, 9.0, 7.2], [8.0, 7.0, 6.0])
    assert first.argmin() == 0 and first.min() == pytest.approx(20.0)
    assert last.argmin() == 1 and last.min() == pytest.approx(10.0)


def test_overlap_negative_when_bands_leave_a_gap():
    print("a gap between bands gives a negative overlap")
    assert dco.overlaps([10.0, 7.5], [8.0, 6.0])[0] == pytest.approx(-25.0)


def test_overlap_garbled():
    print("bands that rise with the fine code or hold NaN must fail")
    with pytest.raises(ValueError):
        dco.overlaps([10.0, 9.0], [11.0, 7.0])
    with pytest.raises(ValueError):
        dco.overlaps([10.0, np.nan], [8.0, 7.0])
    with pytest.raises(ValueError):
        dco.overlaps([10.0, 9.0, 8.0], [8.0, 7.0])


def test_nearest_band():
    print("band whose middle is nearest the target")
    top = np.array([3.3e9, 3.1e9, 2.9e9])
    bottom = top - 0.3e9
    assert dco.nearest_band(top, bottom, 3.0e9) == 1
    assert dco.nearest_band(top, bottom, 2.6e9) == 2
    assert dco.nearest_band(top[::-1], bottom[::-1], 3.2e9) == 2


FINE = [0, 128, 256, 384, 511]


def linear_table(top, bottom):
    return (FINE, [top + (bottom - top) * code / 511 for code in FINE])


def test_fine_code_interpolates():
    print("fine code by interpolation, reversed input order too")
    fine, frequency = linear_table(2.6e9, 2.4e9)
    assert dco.fine_code(fine, frequency, 2.5e9) == pytest.approx(255.5)
    assert dco.fine_code(fine[::-1], frequency[::-1], 2.55e9) == pytest.approx(127.75)
    assert dco.fine_code(fine, frequency, 2.7e9) is None


def test_fine_code_garbled():
    print("a table rising with the fine code, or with a repeated code, must fail")
    with pytest.raises(ValueError):
        dco.fine_code(FINE, [2.4e9, 2.45e9, 2.5e9, 2.55e9, 2.6e9], 2.5e9)
    with pytest.raises(ValueError):
        dco.fine_code([0, 0, 256], [2.6e9, 2.5e9, 2.4e9], 2.5e9)


def test_select_centres_the_target_in_both_orders():
    print("select keeps the band that puts the target nearest mid code")
    near_top = linear_table(2.50e9, 2.30e9)
    centred = linear_table(2.58e9, 2.38e9)
    for tables in ({10: centred, 11: near_top}, {10: near_top, 11: centred}):
        band, fine = dco.select(tables, 2.48e9)
        assert tables[band] is centred
        assert fine == pytest.approx(255.5)


def test_select_out_of_range():
    print("no band reaches the target")
    assert dco.select({3: linear_table(2.6e9, 2.4e9)}, 2.2e9) is None


def test_predict_band_on_model():
    print("band predicted from the two ends on an exact model")
    ends = dco.Span(3.3e9, 1.2e9)
    for band in (0, 17, 40, 63):
        target = model_frequency((band, dco.FINE_MID))
        assert dco.predict_band(ends, target) == band


def test_start_conditions_kick_only():
    print("start lines kick the ring and set no plate")
    text = dco.start_conditions("xtop.xdco", (0b000101, 300), 0.55)
    lines = text.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("Nxtop_xdco_kick xtop.xdco.ring1 ")
    assert lines[1].startswith("Vxtop_xdco_kick ")
    assert ".ic" not in text


def test_start_conditions_without_kick():
    print("start lines without the kick are empty")
    assert dco.start_conditions("xtop.xdco", (0b000101, 300), 0.55, kick=False) == ""
    with pytest.raises(ValueError):
        dco.start_conditions("xtop.xdco", (64, 0), 0.55, kick=False)


def test_step_schedule_windows():
    print("creep windows sit 5 to 9 ns and 26 to 30 ns after the code step")
    schedule = dco.StepSchedule(dco.Timing(start=1e-9))
    change = schedule.changes[1]
    assert change == pytest.approx(6e-9)
    assert [w - change for w in schedule.windows[0]] == pytest.approx([5e-9, 9e-9])
    assert [w - change for w in schedule.windows[1]] == pytest.approx([26e-9, 30e-9])
    assert schedule.stop > schedule.windows[1][1]


def test_creep_windows_on_a_stepped_clock():
    print("a clock that moves by 100 kHz between the windows reads +0.5 steps of 200 kHz")
    schedule = dco.StepSchedule(dco.Timing(start=1e-9))
    (early_begin, early_end), (late_begin, late_end) = schedule.windows
    middle = (early_end + late_begin) / 2
    t, v = stepped_clock((2.0e9, 2.0001e9), middle, schedule.stop, step=0.5e-12)
    early = dco.window_frequency(t, v, 0.35, early_begin, early_end)[0]
    late = dco.window_frequency(t, v, 0.35, late_begin, late_end)[0]
    assert dco.creep_steps(early, late, 200e3) == pytest.approx(0.5, abs=0.05)
    assert dco.creep_steps(late, early, 200e3) == pytest.approx(-0.5, abs=0.05)


def test_creep_steps_rejects_bad_input():
    print("a missing or garbled figure or a zero step fails")
    with pytest.raises(ValueError):
        dco.creep_steps(2e9, 2e9, 0.0)
    with pytest.raises(ValueError):
        dco.creep_steps(float("nan"), 2e9, 1e5)
    with pytest.raises(ValueError):
        dco.creep_steps("fast", 2e9, 1e5)
    with pytest.raises(ValueError):
        dco.creep_steps(None, 2e9, 1e5)


def test_supply_sensitivity_known_slope():
    print("2.5 GHz at 0.68 V and 2.6 GHz at 0.72 V is 2.5 GHz per V, in either order of the runs")
    assert dco.supply_sensitivity(2.5e9, 2.6e9, 0.68, 0.72) == pytest.approx(2.5e9)
    assert dco.supply_sensitivity(2.6e9, 2.5e9, 0.68, 0.72) == pytest.approx(-2.5e9)
    with pytest.raises(ValueError):
        dco.supply_sensitivity(2.5e9, 2.6e9, 0.72, 0.68)
    with pytest.raises(ValueError):
        dco.supply_sensitivity(2.5e9, float("inf"), 0.68, 0.72)


def test_seed_spread_picks_both_ends():
    print("lowest and highest VREG seeds and three sigma, with the extremes in either order")
    vreg = {1: 0.550, 2: 0.540, 3: 0.560, 4: 0.550}
    low, high, offset = dco.seed_spread(vreg)
    assert (low, high) == (2, 3)
    assert offset == pytest.approx(3 * np.std([0.55, 0.54, 0.56, 0.55], ddof=1))
    assert offset == pytest.approx(0.0245, abs=1e-4)
    swapped = {1: 0.550, 2: 0.560, 3: 0.540, 4: 0.550}
    assert dco.seed_spread(swapped)[:2] == (3, 2)


def test_seed_spread_rejects_bad_input():
    print("one seed, or a VREG that is not a number, fails")
    with pytest.raises(ValueError):
        dco.seed_spread({1: 0.55})
    with pytest.raises(ValueError):
        dco.seed_spread({1: 0.55, 2: float("nan")})
    with pytest.raises(ValueError):
        dco.seed_spread({1: 0.55, 2: "low"})


def test_fine_plates_follow_the_segments():
    print("unary segments close in order as the top two bits count up")
    for fine, closed in ((127, 0), (128, 1), (255, 1), (256, 2), (383, 2), (384, 3), (511, 3)):
        plates = dict(dco.fine_plates(fine))
        assert [plates[f"u{segment}"] for segment in (1, 2, 3)] == [segment <= closed for segment in (1, 2, 3)]
        assert sum(plates[f"f{bit}"] << bit for bit in range(7)) == fine % 128


def fake_setup(tmp_path, regulator=True):
    netlist = tmp_path / "cells.spice"
    text = ".subckt dco " + " ".join(dco.PORTS) + "\n.ends\n"
    if regulator:
        text += ".subckt regulator VDD PD HOLD VREG VREG_OK VSS\n.ends\n"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return spice.Setup("tt", "tt", 0.7, 25.0, {}, header, netlist, tmp_path)


def test_deck_wires_the_ports(tmp_path):
    print("deck instantiates the DCO in port order with the regulator")
    setup = fake_setup(tmp_path)
    schedule = dco.Schedule(dco.Timing(), [(0, 0), (63, 511)])
    text = dco.deck(setup, [(0, 0), (63, 511)], schedule, "table.txt")
    line = next(row for row in text.splitlines() if row.startswith("Xdco "))
    assert line.split()[1:] == ["vreg_dco", "vdd", "0"] + [f"coarse{i}" for i in range(6)] + \
        [f"fine{i}" for i in range(9)] + ["ckv", "dco"]
    assert "Xregulator vdd 0 0 vreg vreg_ok 0 regulator" in text
    assert f".tran 2e-12 {schedule.stop:g}" in text


def test_deck_needs_the_regulator(tmp_path):
    print("deck without a regulator subcircuit must fail unless VREG comes from a source")
    setup = fake_setup(tmp_path, regulator=False)
    schedule = dco.Schedule(dco.Timing(), [(0, 0)])
    with pytest.raises(spice.SimulationError):
        dco.deck(setup, [(0, 0)], schedule, "table.txt")
    assert "Rreg vreg_source vreg 2" in dco.deck(setup, [(0, 0)], schedule, "table.txt", vreg_source=True)


def test_unique_times_keeps_the_last():
    print("repeated time points are dropped, a backward step fails")
    t, values = dco.unique_times([0.0, 1.0, 1.0, 2.0], np.array([[0.0], [1.0], [1.5], [2.0]]))
    assert list(t) == [0.0, 1.0, 2.0]
    assert list(values[:, 0]) == [0.0, 1.5, 2.0]
    with pytest.raises(dco.MeasurementError):
        dco.unique_times([0.0, 2.0, 1.0], np.zeros((3, 1)))


def fake_sweep(model):
    def sweep(setup, folder, codes, name="dco_sweep", periods=None, timing=None, vreg_source=False, preload=0.0):
        frequency = np.array([model(code) for code in codes])
        return dco.Sweep(list(codes), frequency, np.full(len(codes), 1.5e-3), 1.0)
    return sweep


def brute_force(model, target):
    best = None
    for band in range(64):
        frequency = np.array([model((band, fine)) for fine in range(512)])
        if not frequency[-1] <= target <= frequency[0]:
            continue
        fine = int(np.argmin(np.abs(frequency - target)))
        if best is None or abs(fine - 255.5) < abs(best[1] - 255.5):
            best = (band, fine)
    return best


@pytest.mark.parametrize("target", [2.0e9, 2.5e9, 3.0e9])
def test_locate_on_a_model(monkeypatch, tmp_path, target):
    print(f"locate {target / 1e9:.1f} GHz on a model oscillator with a 2% bow")
    ends = dco.Span(3.3e9, 1.2e9)

    def model(code):
        fraction = ends.fraction(code)
        return 1 / ends.period(code) * (1 + 0.02 * fraction * (1 - fraction))

    monkeypatch.setattr(dco, "sweep", fake_sweep(model))
    monkeypatch.setattr(dco, "span", lambda *args, **kwargs: (ends, 1.0))
    location = dco.locate(None, tmp_path, target)
    band, fine = brute_force(model, target)
    assert location.coarse == band
    assert abs(location.fine - fine) <= 1
    slope = (model((band, fine + 1)) - model((band, fine - 1))) / 2
    assert location.gain_hz == pytest.approx(slope, rel=0.02)
    assert location.gain_hz < 0
    assert len(location.table) >= 3
    assert all(f == pytest.approx(model((band, code))) for code, f in location.table)


@pytest.mark.parametrize("bow", [0.3, -0.3])
def test_locate_past_a_wrong_prediction(monkeypatch, tmp_path, bow):
    print(f"locate 2.5 GHz on an oscillator bowed {bow:+.0%} away from the line between its ends")
    ends = dco.Span(3.3e9, 1.2e9)
    target = 2.5e9

    def model(code):
        fraction = ends.fraction(code)
        return 1 / ends.period(code) * (1 + bow * fraction * (1 - fraction))

    names = []

    def sweep(setup, folder, codes, name="dco_sweep", *args, **kwargs):
        names.append(name)
        return fake_sweep(model)(setup, folder, codes, name)

    monkeypatch.setattr(dco, "sweep", sweep)
    monkeypatch.setattr(dco, "span", lambda *args, **kwargs: (ends, 1.0))
    guess = dco.predict_band(ends, target)
    band, fine = brute_force(model, target)
    assert abs(band - guess) >= 2
    location = dco.locate(None, tmp_path, target)
    assert location.coarse == band
    assert abs(location.fine - fine) <= 1
    assert names[:2] == ["dco_locate_bands", "dco_locate_bands_2"]


def test_locate_out_of_range(monkeypatch, tmp_path):
    print("a target outside every band must fail")
    ends = dco.Span(3.3e9, 1.2e9)
    monkeypatch.setattr(dco, "sweep", fake_sweep(lambda code: 1 / ends.period(code)))
    monkeypatch.setattr(dco, "span", lambda *args, **kwargs: (ends, 1.0))
    with pytest.raises(dco.MeasurementError):
        dco.locate(None, tmp_path, 4.0e9)
    with pytest.raises(ValueError):
        dco.locate(None, tmp_path, -2.5e9)


def test_deck_preload(tmp_path):
    print("a preload feeds VREG at the operating point and is gone after 100 ps")
    setup = fake_setup(tmp_path)
    schedule = dco.Schedule(dco.Timing(), [(0, 0)])
    assert "Ipreload" not in dco.deck(setup, [(0, 0)], schedule, "table.txt")
    text = dco.deck(setup, [(0, 0)], schedule, "table.txt", preload=1.2e-3)
    assert "Ipreload vdd vreg PWL(0 0.0012 20p 0.0012 100p 0)" in text


def test_sweep_retries_a_failed_run(monkeypatch, tmp_path):
    print("a run that fails to converge is retried with a lower shunt, then a smaller step")
    setup = fake_setup(tmp_path)
    decks = []

    def fake_run(text, folder, name, expect=(), timeout=None):
        decks.append(text)
        if len(decks) < 3:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
            raise spice.SimulationError("aborted")
        stop = float(next(row for row in text.splitlines() if row.startswith(".tran")).split()[2])
        t, v = clock(2.5e9, stop)
        t = np.concatenate((t, [stop]))
        v = np.concatenate((v, [v[-1]]))
        rows = np.column_stack((t, v, t, np.full(t.size, 1.7e-3), t, np.full(t.size, 0.55)))
        np.savetxt(tmp_path / f"{name}.txt", rows)

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(dco, "regulator_nodeset", lambda *args: {"xregulator.bias": 0.2447, "vreg": 0.5515})
    result = dco.sweep(setup, tmp_path, [(10, 256)], "retry", preload=1e-3)
    assert len(decks) == 3
    assert all(".ic v(xregulator.bias)=0.2447 v(vreg)=0.5515" in deck.splitlines() for deck in decks)
    assert "rshunt=1e+12" in decks[0] and "rshunt=5e+11" in decks[1]
    assert all("Ipreload" in deck for deck in decks)
    step = [float(next(row for row in deck.splitlines() if row.startswith(".tran")).split()[1]) for deck in decks]
    assert step[1] == pytest.approx(step[0])
    assert step[2] == pytest.approx(0.9 * step[0])
    assert result.frequency[0] == pytest.approx(2.5e9, rel=1e-4)


def test_sweep_gives_up_on_other_failures(monkeypatch, tmp_path):
    print("a failure that is not convergence is not retried")
    setup = fake_setup(tmp_path)
    calls = []

    def fake_run(text, folder, name, expect=(), timeout=None):
        calls.append(name)
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise spice.SimulationError("bad deck")

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(dco, "regulator_nodeset", lambda *args: {"vreg": 0.5515})
    with pytest.raises(spice.SimulationError):
        dco.sweep(setup, tmp_path, [(10, 256)], "broken")
    assert len(calls) == 1


def regulator_setup(tmp_path):
    setup = fake_setup(tmp_path)
    text = setup.netlist.read_text().replace(
        ".subckt dco " + " ".join(dco.PORTS) + "\n", ".subckt dco " + " ".join(dco.PORTS) + "\nNa x y VSS VSS nmos_rvt\n")
    text = text.replace("VREG_OK VSS\n", "VREG_OK VSS\nNb x y VSS VSS nmos_rvt\nNc x y VSS VSS nmos_rvt\n")
    setup.netlist.write_text(text)
    setup.params["sigvt"] = 0.02
    return setup


def fake_solve(calls, fail=()):
    """Stand-in for the regulator solved alone: VREG follows the first device's offset, so that seeds differ."""
    def solve(setup, folder, load_a, name, alters=(), mirror=False, vdd_shift=0.0):
        calls.append((name, load_a, list(alters), mirror, vdd_shift))
        if len(calls) - 1 in fail:
            raise spice.SimulationError("aborted")
        offset = float(alters[0].split("=")[1]) if alters else 0.0
        return {"vreg": 0.55 + offset + 0.786 * vdd_shift, "vreg_ok": 0.7, "xregulator.ref": 0.549}
    return solve


def first_offset(seed):
    return float(mismatch.alters(["n.xregulator.nb"], 0.02, seed)[0].split("=")[1])


def test_vreg_points_solves_every_seed_once(tmp_path, monkeypatch):
    print("the regulator is solved alone once without mismatch and once at each seed, with that seed's offsets")
    setup = regulator_setup(tmp_path)
    calls = []
    monkeypatch.setattr(regulator_start, "solve", fake_solve(calls))
    states = {}
    nominal, vreg, _ = dco.vreg_points(setup, tmp_path, 1.7e-3, (1, 2, 3), states=states)
    assert nominal == pytest.approx(0.55)
    assert len(calls) == 4
    assert calls[0][2] == [] and all(call[1] == pytest.approx(1.7e-3) and not call[3] for call in calls)
    for index, seed in enumerate((1, 2, 3)):
        assert calls[1 + index][2] == mismatch.alters(["n.xregulator.nb", "n.xregulator.nc"], 0.02, seed)
        assert "xdco" not in " ".join(calls[1 + index][2])
        assert states[seed]["vreg"] == pytest.approx(vreg[seed])
    assert vreg == pytest.approx({seed: 0.55 + first_offset(seed) for seed in (1, 2, 3)})
    assert len({vreg[seed] for seed in (1, 2, 3)}) == 3


def test_vreg_points_fails_on_a_seed_that_does_not_converge(tmp_path, monkeypatch):
    print("a seed whose operating point fails ends the bench, with no retry and no skipped seed")
    setup = regulator_setup(tmp_path)
    calls = []
    monkeypatch.setattr(regulator_start, "solve", fake_solve(calls, fail=(2,)))
    with pytest.raises(spice.SimulationError):
        dco.vreg_points(setup, tmp_path, 1.7e-3, (1, 2, 3))
    assert len(calls) == 3


def sweep_table(tmp_path, name, text):
    stop = float(next(row for row in text.splitlines() if row.startswith(".tran")).split()[2])
    t, v = clock(2.5e9, stop)
    t = np.concatenate((t, [stop]))
    v = np.concatenate((v, [v[-1]]))
    rows = np.column_stack((t, v, t, np.full(t.size, 1.7e-3), t, np.full(t.size, 0.55)))
    np.savetxt(tmp_path / f"{name}.txt", rows)


@pytest.mark.parametrize("seeded", [True, False])
def test_seeded_run_holds_its_own_state_from_the_first_attempt(monkeypatch, tmp_path, seeded):
    print("a seeded run holds its seed's regulator state in the first attempt; a plain run holds the state solved alone")
    setup = fake_setup(tmp_path)
    decks = []

    def fake_run(text, folder, name, expect=(), timeout=None):
        decks.append(text)
        sweep_table(tmp_path, name, text)

    solved = []
    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(dco, "regulator_nodeset",
                        lambda *args: solved.append(args) or {"xregulator.bias": 0.2501, "vreg": 0.5515})
    state = (("xregulator.bias", 0.2447), ("vreg", 0.5791))
    options = dco.RunOptions(alters=("alter @n.xregulator.nb[delvtrand]=0.01",), nodeset=state if seeded else ())
    dco.sweep(setup, tmp_path, [(10, 256)], "seeded", options=options)
    assert len(decks) == 1 and len(solved) == (0 if seeded else 1)
    lines = decks[0].splitlines()
    held = "v(xregulator.bias)=0.2447 v(vreg)=0.5791" if seeded else "v(xregulator.bias)=0.2501 v(vreg)=0.5515"
    assert ".ic " + held in lines
    assert not any(line.startswith(".nodeset") for line in lines)


def test_source_run_solves_no_regulator(monkeypatch, tmp_path):
    print("a run with VREG from a source neither solves nor holds a regulator")
    setup = fake_setup(tmp_path)
    decks = []

    def fake_run(text, folder, name, expect=(), timeout=None):
        decks.append(text)
        sweep_table(tmp_path, name, text)

    def refuse(*args):
        raise AssertionError("the regulator was solved")

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(dco, "regulator_nodeset", refuse)
    dco.sweep(setup, tmp_path, [(10, 256)], "source", vreg_source=True)
    assert len(decks) == 1 and not any(line.startswith((".ic", ".nodeset")) for line in decks[0].splitlines())


def test_vreg_points_needs_vreg(tmp_path, monkeypatch):
    print("an operating point without VREG fails")
    setup = regulator_setup(tmp_path)

    def fake_run(deck_text, folder, name, expect=(), timeout=None):
        raise spice.SimulationError("measure(s) vreg missing or failed")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        dco.vreg_points(setup, tmp_path, 1.7e-3, (1,))


def test_creep_reads_vreg_in_both_windows(tmp_path, monkeypatch):
    print("creep reports the mean VREG of each window over whole periods, ripple left out")
    setup = fake_setup(tmp_path)

    def fake_run(text, folder, name, expect=(), timeout=None):
        stop = float(next(row for row in text.splitlines() if row.startswith(".tran")).split()[2])
        t, v = clock(2.3e9, stop, step=2e-12)
        t = np.concatenate((t, [stop]))
        v = np.concatenate((v, [v[-1]]))
        vreg = np.where(t < 20e-9, 0.550, 0.552) + 0.001 * np.sin(2 * np.pi * 2.3e9 * t)
        rows = np.column_stack((t, v, t, np.full(t.size, 1.7e-3), t, vreg))
        np.savetxt(Path(folder) / f"{name}.txt", rows)

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(dco, "regulator_nodeset", lambda *args: {"vreg": 0.5515})
    run = dco.creep(setup, tmp_path, (31, 256), (32, 256))
    assert run.early == pytest.approx(2.3e9, rel=1e-4) and run.late == pytest.approx(2.3e9, rel=1e-4)
    assert run.vreg_early == pytest.approx(0.550, abs=2e-6)
    assert run.vreg_late == pytest.approx(0.552, abs=2e-6)


def dco_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "dco.py"
    spec = importlib.util.spec_from_file_location("dco_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_vdd_sweep(fails, states=None):
    def sweep(setup, folder, codes, name="dco_sweep", periods=None, timing=None, vreg_source=False, preload=0.0,
              options=None):
        if states is not None:
            assert options.nodeset == states[-1]
        if round(options.vdd_shift, 6) in fails:
            raise spice.SimulationError("operating point failed")
        return dco.Sweep(list(codes), np.array([2.5e9 + 4e9 * options.vdd_shift]), np.array([1.7e-3]), 1.0)
    return sweep


def fake_state(states):
    def regulator_state(setup, folder, load, name, vdd_shift=0.0):
        assert load == pytest.approx(1.7e-3)
        states.append((("vreg", 0.55 + vdd_shift * 0.786), ("xregulator.bias", 0.25)))
        return states[-1]
    return regulator_state


def test_vdd_run_tries_the_next_shift(tmp_path, monkeypatch):
    print("a VDD run that fails at -20 mV is made at -15 mV, and +20 mV is kept")
    bench = dco_bench()
    setup = fake_setup(tmp_path)
    ends = dco.Span(5e9, 1.2e9)
    states = []
    monkeypatch.setattr(dco, "regulator_state", fake_state(states))
    monkeypatch.setattr(dco, "sweep", fake_vdd_sweep({-0.02}, states))
    low, low_shift, _ = bench.vdd_run(setup, ends, -1, 1.7e-3)
    high, high_shift, _ = bench.vdd_run(setup, ends, 1, 1.7e-3)
    assert (low_shift, high_shift) == (-0.015, 0.02)
    assert [state[0][1] for state in states] == pytest.approx([0.55 - 0.02 * 0.786, 0.55 - 0.015 * 0.786,
                                                                0.55 + 0.02 * 0.786])
    slope = dco.supply_sensitivity(low.frequency[0], high.frequency[0], 0.7 + low_shift, 0.7 + high_shift)
    assert slope == pytest.approx(4e9, rel=1e-9)


def test_vdd_run_fails_when_every_shift_fails(tmp_path, monkeypatch):
    print("no converging VDD shift is a failure")
    bench = dco_bench()
    setup = fake_setup(tmp_path)
    monkeypatch.setattr(dco, "regulator_state", fake_state([]))
    monkeypatch.setattr(dco, "sweep", fake_vdd_sweep({-0.02, -0.015, -0.025}))
    with pytest.raises(spice.SimulationError):
        bench.vdd_run(setup, dco.Span(5e9, 1.2e9), -1, 1.7e-3)


def test_regulator_state_is_solved_at_the_shifted_supply(tmp_path, monkeypatch):
    print("the held start of a VDD run is the regulator solved alone at that VDD and the running load")
    setup = regulator_setup(tmp_path)
    calls = []
    monkeypatch.setattr(regulator_start, "solve", fake_solve(calls))
    state = dict(dco.regulator_state(setup, tmp_path, 1.7e-3, "state", -0.015))
    assert [(call[1], call[4]) for call in calls] == [(pytest.approx(1.7e-3), -0.015)]
    assert state["vreg"] == pytest.approx(0.55 - 0.015 * 0.786)


def test_vreg_points_keeps_the_state_without_mismatch(tmp_path, monkeypatch):
    print("the state without mismatch is kept as seed 0 for the runs without offsets")
    setup = regulator_setup(tmp_path)
    monkeypatch.setattr(regulator_start, "solve", fake_solve([]))
    states = {}
    dco.vreg_points(setup, tmp_path, 1.7e-3, (1,), states=states)
    assert states[0]["vreg"] == pytest.approx(0.55) and states[0]["xregulator.ref"] == pytest.approx(0.549)


def test_step_groups_follow_each_code_period():
    print("codes share a transient only while their own steps agree within 1.1")
    timing = dco.Timing(max_step=3.5e-12, points=50)
    periods = [130e-12, 145e-12, 170e-12, 200e-12, 400e-12, 500e-12]
    groups = dco.step_groups(timing, periods, len(periods))
    assert groups == [(0, 1), (1, 2), (2, 6)]
    steps = [timing.step(periods[first:end]) for first, end in groups]
    assert steps == pytest.approx([2.6e-12, 2.9e-12, 3.4e-12])
    assert dco.step_groups(timing, periods[::-1], len(periods)) == [(0, 4), (4, 5), (5, 6)]


def test_step_groups_without_periods_or_with_a_bad_list():
    print("no prediction keeps one transient, a short or empty list fails")
    timing = dco.Timing()
    assert dco.step_groups(timing, None, 3) == [(0, 3)]
    with pytest.raises(ValueError):
        dco.step_groups(timing, [1e-9], 2)
    with pytest.raises(ValueError):
        dco.step_groups(timing, [], 0)


def test_sweep_runs_each_group_at_its_own_step(monkeypatch, tmp_path):
    print("a fast and a slow code run in two transients, each at its own step")
    runs = []

    def simulate(setup, folder, codes, schedule, name, *args):
        runs.append((name, schedule.step, list(codes)))
        t = np.linspace(0, schedule.stop, 20001)
        period = 130e-12 if codes[0] == (0, 0) else 500e-12
        v = 0.35 + 0.35 * np.sin(2 * np.pi * t / period)
        return t, np.column_stack([v, np.full_like(t, 1e-3), np.full_like(t, 0.5)]), 10.0

    monkeypatch.setattr(dco, "simulate", simulate)
    setup = type("Setup", (), {"vdd": 0.7})()
    result = dco.sweep(setup, tmp_path, [(0, 0), (63, 511)], "split", [130e-12, 500e-12])
    assert [name for name, _, _ in runs] == ["split_1", "split_2"]
    assert [step for _, step, _ in runs] == pytest.approx([2.6e-12, 3.5e-12])
    assert result.frequency == pytest.approx([1 / 130e-12, 1 / 500e-12], rel=1e-3)
    assert result.cpu_s == pytest.approx(20.0)
