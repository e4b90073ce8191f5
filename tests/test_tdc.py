"""TDC decoding, fit and bench helpers"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from basalt_tick import spice, tdc

ROOT = Path(__file__).resolve().parent.parent
STEP = 9.7e-12
PERIOD = 500e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def word_at(sample, rises, falls, step=STEP, rise_offset=12e-12, fall_offset=30e-12, taps=tdc.NT):
    """Ideal word: tap k holds CKV as it was k steps (plus an offset) before the sample."""
    word = []
    for k in range(taps):
        rise_seen = [t for t in rises if t < sample - rise_offset - k * step]
        fall_seen = [t for t in falls if t < sample - fall_offset - k * step]
        last_rise = max(rise_seen) if rise_seen else -1.0
        last_fall = max(fall_seen) if fall_seen else -1.0
        word.append(1 if last_rise > last_fall else 0)
    return np.array(word)


def ckv_edges(stop, period=PERIOD):
    rises = np.arange(0.1e-9, stop, period)
    return rises, rises + period / 2


# edge positions
def test_rising_edge_position():
    print("one rising edge after 13 ones")
    word = np.array([1] * 13 + [0] * 67)
    assert tdc.edges(word) == ([12.5], [])


def test_falling_edge_position():
    print("one falling edge after 20 zeros")
    word = np.array([0] * 20 + [1] * 60)
    assert tdc.edges(word) == ([], [19.5])


def test_full_period_word():
    print("two rising and one falling edge, 52 steps apart")
    word = np.array([1] * 10 + [0] * 26 + [1] * 26 + [0] * 18)
    rising, falling = tdc.edges(word)
    assert rising == [9.5, 61.5]
    assert falling == [35.5]
    assert tdc.period(word) == 52.0


def test_polarity_is_not_swapped():
    print("an inverted word swaps rising and falling edges")
    word = np.array([1] * 10 + [0] * 30 + [1] * 40)
    rising, falling = tdc.edges(1 - word)
    assert rising == [39.5]
    assert falling == [9.5]


def test_single_bubble_moves_edge_by_at_most_one():
    print("bubble next to a rising edge")
    word = np.array([1] * 10 + [0, 1] + [0] * 68)
    rising, falling = tdc.edges(word)
    assert falling == []
    assert len(rising) == 1 and abs(rising[0] - 10.5) <= 1.0


def test_bubbles_on_both_sides():
    print("bubbles on both sides of a falling edge")
    word = np.array([0] * 30 + [1, 0, 1, 1, 0, 1] + [1] * 44)
    rising, falling = tdc.edges(word)
    assert rising == []
    assert len(falling) == 1 and abs(falling[0] - 31.5) <= 1.0


def test_edge_at_word_end_is_kept():
    print("a run of two at the word's end is an edge, not a bubble")
    word = np.array([1] * 78 + [0, 0])
    assert tdc.edges(word) == ([77.5], [])


def test_word_without_edge():
    print("constant words have no edge and no period")
    for value in (0, 1):
        word = np.full(tdc.NT, value)
        assert tdc.edges(word) == ([], [])
        assert tdc.period(word) is None


@pytest.mark.parametrize("word", [
    np.array([0, 1, 2, 1]),
    np.array([0.0, 1.0, np.nan, 1.0]),
    np.zeros((2, 40)),
    np.array([]),
    np.array([1]),
])
def test_garbled_word_fails(word):
    print("garbled word", word.shape)
    with pytest.raises(ValueError):
        tdc.edges(word)


# levels to bits
def test_bits_threshold_at_half_supply():
    print("levels around half of 0.7 V")
    assert list(tdc.bits([0.0, 0.34, 0.36, 0.7], 0.7)) == [0, 0, 1, 1]


def test_bits_garbled_levels_fail():
    print("levels with a NaN, and a zero supply")
    with pytest.raises(ValueError):
        tdc.bits([0.0, np.nan, 0.7], 0.7)
    with pytest.raises(ValueError):
        tdc.bits([0.0, 0.7], 0.0)


def test_unresolved_levels():
    print("levels between the rails")
    levels = np.array([0.0, 0.1, 0.35, 0.6, 0.7])
    assert list(tdc.unresolved(levels, 0.7)) == [2]


# crossings and chain steps
def test_crossings_known_ramp():
    print("ramp crossing half of 0.7 V at 10 ps, and back at 30 ps")
    time_axis = np.array([0.0, 5e-12, 15e-12, 25e-12, 35e-12])
    values = np.array([0.0, 0.0, 0.7, 0.7, 0.0])
    assert tdc.crossings(time_axis, values, 0.35, True) == pytest.approx([10e-12])
    assert tdc.crossings(time_axis, values, 0.35, False) == pytest.approx([30e-12])


def synthetic_taps(delays, launch=20e-12, stop=400e-12, points=4001):
    """Chain nodes that switch at launch plus the running sum of delays, alternating polarity."""
    time_axis = np.linspace(0.0, stop, points)
    arrival = launch + np.cumsum(delays)
    columns = []
    for k, when in enumerate(arrival):
        ramp = np.clip((time_axis - when) / 4e-12 + 0.5, 0.0, 1.0) * 0.7
        columns.append(ramp if k % 2 == 0 else 0.7 - ramp)
    return time_axis, np.array(columns).T


# span
def test_span_counts_intervals_not_taps():
    print("80 taps of 9.7 ps, and a chain of 3 taps of 10 ps")
    assert tdc.span(STEP) == pytest.approx(79 * STEP, rel=1e-12)
    assert tdc.span(10e-12, taps=3) == pytest.approx(20e-12, rel=1e-12)
    assert tdc.span(10e-12, taps=np.int64(2)) == pytest.approx(10e-12, rel=1e-12)


def test_span_of_a_known_chain():
    print("span from the tap crossings of a 12-tap chain, against the first to last tap time")
    delays = np.tile((9e-12, 11e-12), 6)
    time_axis, taps = synthetic_taps(delays)
    times = tdc.tap_delays(time_axis, taps, 20e-12, 0.35)
    steps = tdc.chain_steps(time_axis, taps, [20e-12], 0.35, time_axis[-1])
    value = tdc.span(steps.mean(), taps=taps.shape[1])
    print(f"span {value * 1e12:.3f} ps, first to last tap {(times[-1] - times[0]) * 1e12:.3f} ps")
    assert value == pytest.approx(times[-1] - times[0], rel=1e-9)
    assert value == pytest.approx(111e-12, abs=0.05e-12)


@pytest.mark.parametrize("step, taps", [(0.0, 80), (-9.7e-12, 80), (np.nan, 80), ("fast", 80), (None, 80),
                                        (STEP, 1), (STEP, 80.5), (STEP, True), (STEP, "80")])
def test_span_garbled(step, taps):
    with pytest.raises(ValueError):
        tdc.span(step, taps)


@pytest.mark.parametrize("pattern", [(9e-12, 11e-12), (11e-12, 9e-12)])
def test_chain_steps_mean_and_worst_in_both_orders(pattern):
    print("alternating steps", pattern)
    delays = np.tile(pattern, 10)
    time_axis, taps = synthetic_taps(delays)
    steps = tdc.chain_steps(time_axis, taps, [20e-12], 0.35, time_axis[-1])
    assert steps.mean() == pytest.approx(10e-12, rel=1e-3)
    assert steps.max() == pytest.approx(11e-12, rel=1e-3)


def test_chain_steps_need_a_whole_crossing():
    print("an edge that has not reached the last tap")
    time_axis, taps = synthetic_taps(np.full(20, 10e-12))
    with pytest.raises(ValueError):
        tdc.chain_steps(time_axis, taps, [20e-12], 0.35, 100e-12)


# matching and the step fit
def sweep_pairs(step=STEP, rise_offset=12e-12, fall_offset=30e-12, shift=-125e-12, samples=4):
    rises, falls = ckv_edges(8e-9)
    rising_pairs, falling_pairs = [], []
    for m in range(samples):
        sample = 1.25e-9 + m * (3 * PERIOD + shift)
        word = word_at(sample, rises, falls, step, rise_offset, fall_offset)
        rising, falling = tdc.edges(word)
        rising_pairs += tdc.match(rising, sample - rises[rises < sample], PERIOD, step * 1.05)
        falling_pairs += tdc.match(falling, sample - falls[falls < sample], PERIOD, step * 1.05)
    return rising_pairs, falling_pairs


def dithered_pairs(rise_offset=12e-12, fall_offset=30e-12, samples=16):
    """Pairs from samples three CKV periods apart, each moved a further sixteenth of a step.

    The sixteen sample phases across one step average the word's quantisation out of the offsets.
    """
    rises, falls = ckv_edges(1.25e-9 + (samples * 3 + 1) * PERIOD)
    rising_pairs, falling_pairs = [], []
    for m in range(samples):
        sample = 1.25e-9 + m * 3 * PERIOD + m / samples * STEP
        word = word_at(sample, rises, falls, STEP, rise_offset, fall_offset)
        rising, falling = tdc.edges(word)
        rising_pairs += tdc.match(rising, sample - rises[rises < sample], PERIOD, STEP * 1.05)
        falling_pairs += tdc.match(falling, sample - falls[falls < sample], PERIOD, STEP * 1.05)
    return rising_pairs, falling_pairs


@pytest.mark.parametrize("fall_offset, shift", [(30e-12, 18e-12), (21e-12, 9e-12), (48e-12, 36e-12)])
def test_fit_recovers_step_and_fall_shift(fall_offset, shift):
    print(f"sixteen samples of an ideal 9.7 ps chain with falling edges {shift * 1e12:g} ps later than rising")
    step, rise_offset, fitted_fall, residuals = tdc.fit(*dithered_pairs(fall_offset=fall_offset))
    assert step == pytest.approx(STEP, rel=0.01)
    assert rise_offset == pytest.approx(12e-12, abs=0.5e-12)
    assert fitted_fall == pytest.approx(fall_offset, abs=0.5e-12)
    assert fitted_fall - rise_offset == pytest.approx(shift, abs=0.5e-12)
    assert np.max(np.abs(residuals)) < 1.0


def test_fit_tracks_a_doubled_step():
    print("the same sweep with a 19.4 ps chain")
    step, *_ = tdc.fit(*sweep_pairs(step=2 * STEP))
    assert step == pytest.approx(2 * STEP, rel=0.02)


def test_fit_needs_both_polarities():
    print("only rising edges")
    rising_pairs, _ = sweep_pairs()
    with pytest.raises(ValueError):
        tdc.fit(rising_pairs, [])


def test_match_rejects_edge_with_no_ckv_edge():
    print("word edges but no CKV edge before the sample")
    with pytest.raises(ValueError):
        tdc.match([12.5], [], PERIOD, STEP)


def test_match_rejects_an_edge_off_the_grid():
    print("second edge a quarter period away from any CKV edge")
    with pytest.raises(ValueError):
        tdc.match([10.5, 10.5 + 26.0], [110e-12, 610e-12], PERIOD, STEP)


# step run, with ngspice replaced by a written table
def test_step_reads_the_chain(tmp_path, monkeypatch):
    print("step from a written table of alternating 9 and 11 ps steps")
    time_axis, taps = synthetic_taps(np.tile((9e-12, 11e-12), 40), stop=1.2e-9, points=12001)
    ckv = np.clip((time_axis - 20e-12) / 4e-12 + 0.5, 0.0, 1.0) * 0.7

    def fake_run(deck, folder, name, expect=(), timeout=None):
        assert "Xtdc ckv fref" in deck
        table = np.column_stack([np.column_stack([time_axis, column])
                                 for column in np.column_stack([ckv, taps]).T])
        np.savetxt(Path(folder) / "step.txt", table)
        return {}

    monkeypatch.setattr(spice, "run", fake_run)
    setup = spice.Setup("tt", "tt", 0.7, 25.0, {"cwire": 0.15e-15}, tmp_path / "h.spice",
                        tmp_path / "n.spice", tmp_path)
    assert tdc.step(setup, tmp_path) == pytest.approx(10e-12, rel=1e-3)


def test_step_fails_on_a_garbled_table(tmp_path, monkeypatch):
    print("step with a table of the wrong width")

    def fake_run(deck, folder, name, expect=(), timeout=None):
        np.savetxt(Path(folder) / "step.txt", np.zeros((10, 6)))
        return {}

    monkeypatch.setattr(spice, "run", fake_run)
    setup = spice.Setup("tt", "tt", 0.7, 25.0, {"cwire": 0.15e-15}, tmp_path / "h.spice",
                        tmp_path / "n.spice", tmp_path)
    with pytest.raises(spice.SimulationError):
        tdc.step(setup, tmp_path)


# bench helpers
def test_device_count(tmp_path):
    print("two devices in a leaf, used three times, plus one")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt leaf a b VDD VSS\nNp b a VDD VDD pmos_rvt l=20n nfin=1\n"
                       "Nn b a VSS VSS nmos_rvt l=20n nfin=1\n.ends\n"
                       ".subckt top a d VDD VSS\nX1 a b VDD VSS leaf\nX2 b c VDD VSS leaf\n"
                       "X3 c d VDD VSS leaf\nNx d VSS VSS VSS nmos_rvt l=20n nfin=1\n.ends\n")
    assert load_bench().count_devices(netlist, "top") == 7


def test_device_count_missing_cell(tmp_path):
    print("an instance of a subcircuit that is not there")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt top a b\nX1 a b gone\n.ends\n")
    with pytest.raises(ValueError):
        load_bench().count_devices(netlist, "top")


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_boundary_crossings_either_direction(order):
    print("edge moving one tap per sample, direction", order[0])
    positions = [10.5, 11.5] if order[0] > 0 else [11.5, 10.5]
    delays = [100e-12, 102e-12] if order[0] > 0 else [102e-12, 100e-12]
    words = [[(positions[0], delays[0])], [(positions[1], delays[1])]]
    crossings = load_bench().boundary_crossings(words)
    assert crossings == [(11, pytest.approx(101e-12))]


def test_parity_fit_known_offset():
    print("odd taps 2 ps late on rising edges, 1 ps early on falling edges")
    rising = [(k, 20e-12 + k * STEP + (2e-12 if k % 2 else 0.0)) for k in range(10, 20)]
    falling = [(k, 40e-12 + k * STEP - (1e-12 if k % 2 else 0.0)) for k in range(30, 40)]
    step, rise_parity, fall_parity = load_bench().parity_fit(rising, falling)
    assert step == pytest.approx(STEP, rel=1e-6)
    assert rise_parity == pytest.approx(2e-12, abs=1e-15)
    assert fall_parity == pytest.approx(-1e-12, abs=1e-15)


def test_parity_fit_needs_both_parities():
    print("crossings on even taps only")
    rising = [(k, k * STEP) for k in range(10, 20, 2)]
    falling = [(k, k * STEP) for k in range(30, 40, 2)]
    with pytest.raises(ValueError):
        load_bench().parity_fit(rising, falling)


def test_sample_at_interpolates_and_bounds():
    print("interpolation between two points, and outside the run")
    bench = load_bench()
    time_axis = np.array([0.0, 1e-12, 2e-12])
    values = np.array([[0.0, 0.7], [0.7, 0.0], [0.7, 0.0]])
    assert bench.sample_at(time_axis, values, 0.5e-12) == pytest.approx([0.35, 0.35])
    with pytest.raises(ValueError):
        bench.sample_at(time_axis, values, 5e-12)


def refbuf_waves(slow_first):
    """REF_IN and FREF with a 10 ps and a 14 ps FREF edge, in either order, 1 uA static."""
    bench = load_bench()
    time_axis = np.arange(0.0, 5e-9, 0.5e-12)
    period = 1.375e-9
    refin = np.zeros_like(time_axis)
    fref = np.zeros_like(time_axis)
    for m in range(3):
        start = bench.REF_FIRST + m * period
        edge = (14e-12 if m % 2 == 0 else 10e-12) if slow_first else (10e-12 if m % 2 == 0 else 14e-12)
        refin += np.clip((time_axis - start) / 100e-12 + 0.5, 0, 1) - np.clip(
            (time_axis - start - 300e-12) / 100e-12 + 0.5, 0, 1)
        fref += np.clip((time_axis - start - 25e-12) / (edge / 0.6) + 0.5, 0, 1) - np.clip(
            (time_axis - start - 325e-12) / (edge / 0.6) + 0.5, 0, 1)
    current = np.full_like(time_axis, 1e-6)
    return bench, time_axis, refin * 0.7, fref * 0.7, current, period


@pytest.mark.parametrize("slow_first", [True, False])
def test_refbuf_figures_worst_edge_in_both_orders(slow_first):
    print("FREF edges of 10 and 14 ps, slow one first:", slow_first)
    bench, time_axis, refin, fref, current, period = refbuf_waves(slow_first)
    edge, delay, delay_max, supply = bench.refbuf_figures(time_axis, refin, fref, current, 0.7,
                                                          bench.REF_FIRST, period, 3)
    assert edge == pytest.approx(14e-12, rel=0.02)
    assert delay == pytest.approx(25e-12, abs=0.5e-12)
    assert supply == pytest.approx(1e-6, rel=0.01)


def test_refbuf_figures_missing_fref():
    print("FREF stuck low")
    bench, time_axis, refin, fref, current, period = refbuf_waves(True)
    with pytest.raises(ValueError):
        bench.refbuf_figures(time_axis, refin, np.zeros_like(fref), current, 0.7, bench.REF_FIRST,
                             period, 3)


def test_analyse_fails_without_waves(tmp_path):
    print("analysis of a folder with no simulation output")
    bench = load_bench()
    with pytest.raises(spice.SimulationError):
        bench.analyse(tmp_path, 0.7, PERIOD, 1.4e-9, 5, False)


def test_analyse_fails_on_garbled_waves(tmp_path):
    print("analysis of waves with too few columns")
    bench = load_bench()
    np.savetxt(tmp_path / "waves.txt", np.zeros((10, 8)))
    np.savetxt(tmp_path / "taps.txt", np.zeros((10, 8)))
    with pytest.raises(spice.SimulationError):
        bench.analyse(tmp_path, 0.7, PERIOD, 1.4e-9, 5, False)


def test_fit_gives_the_sampling_delay_after_fref():
    print("chain sampled 45 ps after FREF, so edges up to 45 ps after it reach tap 0")
    rises, falls = ckv_edges(8e-9)
    rising_pairs, falling_pairs = [], []
    for m in range(6):
        fref = 1.25e-9 + m * (3 * PERIOD - 37e-12)
        word = word_at(fref, rises, falls, STEP, -45e-12, -27e-12)
        rising, falling = tdc.edges(word)
        rising_pairs += tdc.match(rising, fref - rises[rises < fref + 45e-12], PERIOD, STEP)
        falling_pairs += tdc.match(falling, fref - falls[falls < fref + 27e-12], PERIOD, STEP)
    _, rise_offset, _, _ = tdc.fit(rising_pairs, falling_pairs)
    assert -rise_offset == pytest.approx(45e-12, abs=3e-12)


# supply window
def test_window_supplies_reuse_the_corner_supply():
    print("window ends at tt, ss and ff")
    bench = load_bench()
    assert bench.window_supplies(0.70) == {"low": (pytest.approx(0.665), pytest.approx(0.665)),
                                           "high": (pytest.approx(0.735), pytest.approx(0.735))}
    slow = bench.window_supplies(0.665)
    assert slow["low"][1] is None and slow["high"][1] == pytest.approx(0.735)
    fast = bench.window_supplies(0.735)
    assert fast["high"][1] is None and fast["low"][1] == pytest.approx(0.665)


@pytest.mark.parametrize("low, high", [(10.6e-12, 9.4e-12), (9.4e-12, 10.6e-12)])
def test_window_figures_known_change_in_both_orders(low, high):
    print(f"steps {low * 1e12:.1f} ps low and {high * 1e12:.1f} ps high around 10 ps")
    figures = load_bench().window_figures(10e-12, {"low": low, "high": high})
    assert figures["step_vdd_low_ps"] == pytest.approx(low * 1e12)
    assert figures["step_vdd_high_ps"] == pytest.approx(high * 1e12)
    assert figures["step_window_pct"] == pytest.approx(100 * (low - high) / 10e-12)


@pytest.mark.parametrize("steps", [{"low": 10e-12}, {"low": 10e-12, "high": float("nan")},
                                   {"low": 0.0, "high": 9e-12}])
def test_window_figures_garbled(steps):
    print(f"garbled window steps {steps}")
    with pytest.raises(ValueError):
        load_bench().window_figures(10e-12, steps)
