"""Capture bench measurement tests"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("capture_bench", ROOT / "benches" / "capture.py")
capture = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(capture)

PS = 1e-12
VDD = 0.7
PERIOD = 1 / 3e9
EDGE = 10 * PS
FIRST = 100 * PS


def wave(t, changes, initial=0.0):
    """Digital wave with linear edges centred on the change times, levels 0 and VDD."""
    points_t, points_v, level = [t[0]], [initial], initial
    for time, new in sorted(changes):
        if new == level:
            continue
        points_t += [time - EDGE / 2, time + EDGE / 2]
        points_v += [level, new]
        level = new
    points_t.append(t[-1])
    points_v.append(level)
    return np.interp(t, points_t, points_v)


def bench(references, preset=5, ckr_delay=25 * PS, phv_delay=10 * PS, tdc_delay=150 * PS, extra_edges=0,
          sample_on_rise=False, every_edge=False, count_delay=40 * PS, edges=24):
    """Waveforms of an ideal counter, retimer and TDC, as the transistor bench writes them.

    The count moves count_delay after each rising CKV edge, and count holds its inverse,
    as the register's inputs do. CKR rises ckr_delay after the second CKV edge following
    each FREF edge (later by extra_edges). PHV takes the count phv_delay after the falling
    edge before that one, or after every falling edge with every_edge, or after every
    rising edge with sample_on_rise. The TDC word changes tdc_delay after FREF.
    """
    t = np.arange(0, FIRST + edges * PERIOD, 0.5 * PS)
    rises = FIRST + PERIOD * np.arange(edges)
    ckv = wave(t, [(r, VDD) for r in rises] + [(r + PERIOD / 2, 0.0) for r in rises])
    fref = wave(t, [(f, VDD) for f in references] + [(f + 3 * PERIOD, 0.0) for f in references])
    launches = [np.flatnonzero(rises > f)[1 + extra_edges] for f in references]

    # Move the count after each rising edge
    inverse = [[] for _ in range(capture.BITS)]
    for i, r in enumerate(rises):
        count = (preset + i + 1) % capture.MODULO
        for k in range(capture.BITS):
            inverse[k].append((r + count_delay, VDD * (1 - ((count >> k) & 1))))
    count = np.column_stack([wave(t, inverse[k], VDD * (1 - ((preset >> k) & 1))) for k in range(capture.BITS)])

    # Register the count on its capture edges
    bits = [[] for _ in range(capture.BITS)]
    for i, r in enumerate(rises):
        if not (every_edge or sample_on_rise or i + 1 in launches):
            continue
        value = (preset + i + 1) % capture.MODULO
        when = r + phv_delay if sample_on_rise else r + PERIOD / 2 + phv_delay
        for k in range(capture.BITS):
            bits[k].append((when, VDD * ((value >> k) & 1)))
    phv = np.column_stack([wave(t, bits[k], VDD * ((preset >> k) & 1)) for k in range(capture.BITS)])

    # Launch CKR on the second edge after FREF and change the word after FREF
    ckr_changes, word = [], [[], [], []]
    for n, (f, launch) in enumerate(zip(references, launches)):
        ckr_changes += [(rises[launch] + ckr_delay, VDD), (rises[launch] + ckr_delay + 2 * PERIOD, 0.0)]
        for k in range(3):
            word[k].append((f + tdc_delay - k * 20 * PS, VDD * ((n + k) % 2)))
    ckr = wave(t, ckr_changes)
    tdc = np.column_stack([wave(t, word[k], VDD * ((k + 1) % 2)) for k in range(3)])
    return t, ckv, fref, ckr, phv, tdc, count


REFERENCES = [FIRST + 1.3 * PERIOD, FIRST + 7.55 * PERIOD, FIRST + 13.9 * PERIOD]


def test_captures_of_a_correct_counter():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES)
    found = capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=count)
    for c in found:
        print(f"FREF {c.fref / PS:.1f} ps: PHV {c.captured}, expected {c.expected}, count setup "
              f"{c.count_setup / PS:.2f} ps, setup at CKR {c.phv_setup / PS:.2f} ps, hold {c.phv_hold / PS:.2f} ps")
    assert [c.expected for c in found] == [5 + 2 + 1, 5 + 8 + 1, 5 + 14 + 1]
    assert [c.captured for c in found] == [c.expected for c in found]
    assert [c.count_value for c in found] == [c.expected for c in found]
    assert all(c.late == 0 for c in found)
    assert [c.capture_edge for c in found] == pytest.approx([FIRST + (k + 0.5) * PERIOD for k in (2, 8, 14)],
                                                            abs=0.1 * PS)
    for c in found:
        assert c.count_setup == pytest.approx(PERIOD / 2 - 40 * PS, abs=0.1 * PS)
        assert c.phv_setup == pytest.approx(PERIOD / 2 + 15 * PS, abs=0.1 * PS)
        assert c.phv_delay == pytest.approx(10 * PS, abs=0.1 * PS)
        assert c.tdc_last - c.fref == pytest.approx(150 * PS, abs=0.1 * PS)

    # PHV holds until the next reference cycle's capture edge
    assert [c.phv_hold for c in found[:2]] == pytest.approx([5.5 * PERIOD - 15 * PS] * 2, abs=0.1 * PS)
    assert found[2].phv_hold == np.inf
    figures = capture.summary(found)
    assert figures["phv_setup_ps"] == pytest.approx(PERIOD / 2 / PS - 40, abs=0.1)
    assert figures["phv_setup_ckr_ps"] == pytest.approx(PERIOD / 2 / PS + 15, abs=0.1)
    assert figures["phv_hold_ckr_ps"] == pytest.approx(5.5 * PERIOD / PS - 15, abs=0.1)


def test_count_registered_on_every_falling_edge_shows_a_short_hold():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES, every_edge=True)
    found = capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=count)
    figures = capture.summary(found)
    print(f"hold at CKR {figures['phv_hold_ckr_ps']:.2f} ps")
    assert figures["count_errors"] == 0
    assert figures["phv_hold_ckr_ps"] == pytest.approx(PERIOD / 2 / PS - 15, abs=0.1)


def test_captures_swap_setup_and_hold_with_the_delays():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES, ckr_delay=10 * PS, phv_delay=40 * PS, count_delay=90 * PS)
    found = capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=count)
    assert all(c.phv_setup == pytest.approx(PERIOD / 2 - 30 * PS, abs=0.1 * PS) for c in found)
    assert all(c.count_setup == pytest.approx(PERIOD / 2 - 90 * PS, abs=0.1 * PS) for c in found)
    assert all(c.phv_delay == pytest.approx(40 * PS, abs=0.1 * PS) for c in found)
    assert [c.phv_hold for c in found[:2]] == pytest.approx([5.5 * PERIOD + 30 * PS] * 2, abs=0.1 * PS)


def test_count_settling_after_its_capture_edge_gives_a_negative_setup():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES, count_delay=PERIOD / 2 + 20 * PS)
    found = capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=count)
    assert all(c.count_setup == pytest.approx(-20 * PS, abs=0.1 * PS) for c in found)
    assert [c.count_value for c in found] == [c.expected - 1 for c in found]


def test_captures_wrap_the_count():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES, preset=60)
    found = capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=60, count=count)
    assert [c.expected for c in found] == [63, 5, 11]
    assert [c.count_value for c in found] == [63, 5, 11]
    assert capture.summary(found)["count_errors"] == 0


def test_count_registered_on_the_rising_edge_is_caught():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES, sample_on_rise=True)
    found = capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=count)
    print([(c.captured, c.expected) for c in found])
    assert all(c.captured == (c.expected + 1) % 64 for c in found)
    assert capture.summary(found)["count_errors"] == 3
    assert all(c.phv_setup == pytest.approx(15 * PS, abs=0.1 * PS) for c in found)


def test_late_retimer_decision_moves_the_counted_edge():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES, extra_edges=1)
    found = capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=count)
    assert [c.late for c in found] == [1, 1, 1]
    assert [c.expected for c in found] == [9, 15, 21]
    assert [c.count_value for c in found] == [9, 15, 21]
    assert capture.summary(found)["count_errors"] == 0
    assert all(c.lead == pytest.approx(c.first_edge - c.fref) for c in found)
    assert found[0].lead == pytest.approx(0.7 * PERIOD, abs=0.1 * PS)


def test_wrong_preset_shows_as_count_errors():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES, preset=5)
    found = capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=6, count=count)
    assert capture.summary(found)["count_errors"] == 3


def test_summary_takes_the_worst_in_either_order():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES)
    found = capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=count)
    found[0].count_setup, found[2].count_setup = 60 * PS, 20 * PS
    found[0].phv_setup, found[1].phv_setup = 90 * PS, 40 * PS
    found[0].phv_hold, found[1].phv_hold = 300 * PS, 70 * PS
    found[1].tdc_last = found[1].fref + 180 * PS
    for order in (found, found[::-1]):
        figures = capture.summary(order)
        assert figures["phv_setup_ps"] == pytest.approx(20)
        assert figures["phv_setup_ckr_ps"] == pytest.approx(40)
        assert figures["phv_hold_ckr_ps"] == pytest.approx(70)
        assert figures["tdc_valid_ps"] == pytest.approx(180, abs=0.1)
    assert figures["ckr_delay_min_ps"] < figures["ckr_delay_max_ps"]


def test_summary_without_a_measured_figure_gives_nan():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES[:1])
    found = capture.captures(t, ckv, fref, ckr, phv, None, VDD, preset=5)
    figures = capture.summary(found)
    assert np.isnan(figures["phv_hold_ckr_ps"])
    assert np.isnan(figures["phv_setup_ps"])
    assert np.isnan(figures["tdc_valid_ps"])
    assert capture.worst([np.inf, 3.0, 2.0]) == 2.0
    assert capture.worst([2.0, 3.0, np.inf]) == 2.0
    assert capture.worst([3.0, 2.0], largest=True) == 3.0


def test_missing_ckr_edge_fails():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES)
    flat_after = np.where(t > FIRST + 7 * PERIOD, 0.0, ckr)
    with pytest.raises(capture.CaptureError):
        capture.captures(t, ckv, fref, flat_after, phv, tdc, VDD, preset=5)


def test_garbled_inputs_fail():
    t, ckv, fref, ckr, phv, tdc, count = bench(REFERENCES)
    with pytest.raises(ValueError):
        capture.captures(t, ckv, fref, ckr, phv[:, :5], tdc, VDD, preset=5)
    broken = phv.copy()
    broken[100, 2] = np.nan
    with pytest.raises(ValueError):
        capture.captures(t, ckv, fref, ckr, broken, tdc, VDD, preset=5)
    with pytest.raises(ValueError):
        capture.captures(t, ckv, np.zeros_like(fref), ckr, phv, tdc, VDD, preset=5)
    with pytest.raises(ValueError):
        capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=count[:, :5])
    broken = count.copy()
    broken[200, 0] = np.nan
    with pytest.raises(ValueError):
        capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=broken)
    with pytest.raises(capture.CaptureError):
        capture.captures(t, ckv, fref, ckr, phv, tdc, VDD, preset=5, count=np.zeros_like(count))
    with pytest.raises(ValueError):
        capture.summary([])


# netlist helpers

def test_ports_read_continued_lines_and_stop_at_parameters():
    text = ".subckt tdc CKV FREF\n+ Q0 Q1 Q2\n+ VDD VSS nfin=2\nN1 a b c d nmos_lvt\n.ends\n"
    assert capture.ports(text, "tdc") == ["CKV", "FREF", "Q0", "Q1", "Q2", "VDD", "VSS"]
    with pytest.raises(Exception):
        capture.ports(text, "counter")


def test_preset_sets_each_count_bit():
    lines = capture.preset_lines(37, VDD)
    levels = [float(line.split()[-1]) for line in lines if line.startswith("Vforce")]
    nodes = [line.split()[1] for line in lines if line.startswith("Sforce")]
    print(list(zip(nodes, levels)))
    assert nodes == [f"xcounter.c{k}" for k in range(6)]
    assert levels == [VDD * ((37 >> k) & 1) for k in range(6)]
