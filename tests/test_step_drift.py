"""Loop gain after a TDC step drift across the supply window"""
import json
import sys
from pathlib import Path

import pytest

# Put the root ahead of benches/, which other tests add to the path and which holds a model.py too
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import step_drift  # noqa: E402
from model.parameters import Parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
WINDOW = json.loads((CASES / "tdc_supply_window.json").read_text())
GAIN_LIMIT = 0.08


def changes(corner):
    """TDC step moves that the supply window allows after lock at the corner.

    At tt the loop may lock at either end of the window and drift to the other, so the
    whole window is taken both ways. The ss and ff corners sit at an end already.
    """
    figures = WINDOW[corner]
    if corner == "tt":
        return [-figures["step_window_pct"] / 100, figures["step_window_pct"] / 100]
    end = figures["step_vdd_high_ps"] if corner == "ss" else figures["step_vdd_low_ps"]
    return [end / figures["step_ps"] - 1]


DRIFTS = [(corner, change, n, seed) for corner in ("tt", "ss", "ff") for change in changes(corner)
          for n in (8, 10, 12) for seed in (None, 7)]


@pytest.mark.parametrize("corner, change, n, seed", DRIFTS)
def test_gain_holds_through_the_supply_window(corner, change, n, seed):
    parameters = Parameters.from_json(CASES / f"logic_parameters_{corner}.json")
    result = step_drift.drift(parameters, n, change, seed=seed)
    print(f"{corner} N = {n}, TDC step {100 * change:+.2f}%, {'seed ' + str(seed) if seed else 'no noise'}: "
          f"gain {result.before.gain:.4f} then {result.after.gain:.4f} from the steps, "
          f"{result.before.expected:.4f} then {result.after.expected:.4f} from the estimate, "
          f"estimate {result.after.estimate_steps:.2f} against {result.after.period_steps:.2f} steps")
    assert result.lock_dropped == 0
    assert abs(result.before.gain - 1) <= GAIN_LIMIT
    assert abs(result.after.gain - 1) <= GAIN_LIMIT


def test_supply_window_figures_are_complete():
    print("tdc bench figures for every corner")
    for corner in ("tt", "ss", "ff"):
        figures = WINDOW[corner]
        assert figures["step_vdd_high_ps"] < figures["step_ps"] <= figures["step_vdd_low_ps"] or \
            figures["step_vdd_high_ps"] <= figures["step_ps"] < figures["step_vdd_low_ps"]
        assert figures["step_window_pct"] == pytest.approx(
            100 * (figures["step_vdd_low_ps"] - figures["step_vdd_high_ps"]) / figures["step_ps"], abs=0.05)


@pytest.mark.parametrize("change", [0.6, -0.5, float("nan")])
def test_drift_refuses_a_change_out_of_range(change):
    parameters = Parameters.from_json(CASES / "logic_parameters_tt.json")
    with pytest.raises(step_drift.DriftError):
        step_drift.drift(parameters, 10, change)
