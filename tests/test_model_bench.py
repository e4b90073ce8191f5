"""Model bench on synthetic parameters"""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

# Put the root ahead of benches/, which other tests add to the path and which holds a model.py too
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from test_model import synthetic  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_dynamics_cover_every_word_and_position():
    print("bench dynamics on the synthetic ring")
    bench = load_bench()
    results, bandwidths, margins, locks = bench.dynamics(synthetic())
    assert len(results) == len(bench.WORDS) * len(bench.POSITIONS)
    assert all(8.5 < value < 12 for value in bandwidths)
    assert all(60 < value < 70 for value in margins)
    assert max(locks) < 2.0


def test_block_figures_name_every_parameter():
    figures = load_bench().block_figures(synthetic())
    assert figures["tdc_step_ps"] == pytest.approx(9.7)
    assert figures["vdd_sensitivity_mhz_per_mv"] == pytest.approx(6.5e9 * 0.786 / 1e9)
    assert figures["kdco_band20_mid_khz"] < 0


@pytest.mark.parametrize("text", ["", "{\"corner\": \"tt\"}", "not json at all {"])
def test_bench_fails_on_a_garbled_parameter_file(tmp_path, text):
    print("bench with a garbled parameter file")
    path = tmp_path / "parameters.json"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--corner", "tt",
                           "--parameters", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)})
    assert done.returncode != 0
    assert "model bench failed" in done.stderr
    assert " = " not in done.stdout


def test_bench_fails_on_a_missing_parameter_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--corner", "tt",
                           "--parameters", str(tmp_path / "absent.json")], cwd=tmp_path, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)})
    assert done.returncode != 0


def test_block_figures_carry_the_measured_instants_and_response():
    print("measured instants in ps and the VREG response in percent of its middle")
    from test_model import response
    parameters = synthetic(tdc_sample_delay_s=51e-12, retimer_decision_s=4e-12, vreg_response=response(0.07, 0.05))
    figures = load_bench().block_figures(parameters)
    assert figures["tdc_sample_delay_ps"] == pytest.approx(51.0)
    assert figures["retimer_decision_ps"] == pytest.approx(4.0)
    assert figures["vreg_response_frequency_plus_27mv_pct"] == pytest.approx(7.0)
    assert figures["vreg_response_frequency_minus_27mv_pct"] == pytest.approx(-7.0)
    assert figures["vreg_response_fine_step_plus_27mv_pct"] == pytest.approx(5.0)
    assert "tdc_sample_delay_ps" not in load_bench().block_figures(synthetic())


def test_sources_name_the_table_when_not_measured(capsys):
    bench = load_bench()
    bench.print_sources(synthetic(), "from the table")
    text = capsys.readouterr().out
    assert "parameter retimer_skew_s: from the table" in text
    assert "parameter vreg_response: not in the parameter file" in text


def jitter_run(n, position, rms_s):
    return load_bench().noise.Run(n, position, True, rms_s, None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_seeds_in_both_orders(order):
    print("three seeds, the worst on seed 1 at N = 10")
    bench = load_bench()
    runs = [(0, jitter_run(8, 0.0, 1.2e-12)), (0, jitter_run(10, 0.4, 1.5e-12)),
            (1, jitter_run(8, 0.0, 1.1e-12)), (1, jitter_run(10, 0.4, 1.9e-12)),
            (2, jitter_run(12, 0.2, 1.6e-12))][::order]
    seed, worst, by_seed = bench.worst_over_seeds(runs)
    assert seed == 1 and worst.n == 10 and worst.rms_s == 1.9e-12
    assert {key: run.rms_s for key, run in by_seed.items()} == {0: 1.5e-12, 1: 1.9e-12, 2: 1.6e-12}


@pytest.mark.parametrize("runs", [[], [(0, jitter_run(8, 0.0, float("nan")))], [(0, jitter_run(8, 0.0, 0.0))]])
def test_worst_over_seeds_garbled(runs):
    print(f"garbled jitter runs {runs}")
    bench = load_bench()
    with pytest.raises(bench.noise.NoiseError):
        bench.worst_over_seeds(runs)
