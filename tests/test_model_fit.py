"""Model fit tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench_script", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.VRST, module.VREF = 1.35, 1.19
    return module


def fit_case(bench, name):
    print(f"fitting {name}")
    found = model_fit.printed_values((CASES / name).read_text())
    noise = model_fit.printed_values((CASES / "model_noise_run.txt").read_text())
    return bench.fit_parameters(found, noise, bench.fit_schedule())


def step_at(parameters, level):
    return parameters["STEP_MV"] * (1 + parameters["STEP_PER_V"] * (parameters["STEP_LEVEL_V"] - level))


def test_known_column(bench):
    found = fit_case(bench, "model_fit_run.txt")

    # step at two window levels, against the synthetic 20 mV at 0.11 V and 9 per volt
    assert step_at(found, 0.11) == pytest.approx(20.0, rel=0.01)
    assert step_at(found, 0.07) == pytest.approx(20.0 * (1 + 9.0 * 0.04), rel=0.01)
    assert found["STEP_DRIFT"] == pytest.approx(0.002, rel=0.1)
    assert found["LEVEL_GAIN"] == pytest.approx(0.8, rel=0.01)
    assert found["LEVEL_SHIFT_V"] == pytest.approx(0.04, abs=0.001)
    assert found["LEVEL_TAU_US"] == pytest.approx(1.1, rel=0.02)
    assert found["LEVEL_LIFT_MV"] == pytest.approx(0.05, rel=0.1)

    # gate edges
    assert found["WINDOW_OPEN_DELAY_NS"] == pytest.approx(0.14, abs=1e-6)
    assert found["WINDOW_CLOSE_DELAY_NS"] == pytest.approx(0.15, abs=1e-6)
    assert found["GATE_OPEN_NS"] == pytest.approx(-0.1, abs=0.01)
    assert found["GATE_CLOSE_NS"] == pytest.approx(-0.4, abs=0.01)
    assert found["GATE_OPEN_TAU_NS"] == pytest.approx(0.03, rel=0.15)
    assert found["GATE_CLOSE_TAU_NS"] == pytest.approx(0.08, rel=0.15)

    # hold, release and readout
    assert found["DROOP_MV_PER_US"] == pytest.approx(0.01, rel=0.01)
    assert found["RELEASE_MV"] == pytest.approx(10.0, abs=0.01)
    assert found["REFERENCE_RELEASE_MV"] == pytest.approx(8.5, abs=0.01)
    assert found["FOLLOWER_GAIN"] == pytest.approx(0.85, rel=1e-6)
    assert found["NOISE_MV"] == pytest.approx(0.43, rel=1e-6)


def test_doubled_step(bench):
    found = fit_case(bench, "model_fit_doubled.txt")
    assert step_at(found, 0.11) == pytest.approx(40.0, rel=0.01)
    assert found["STEP_PER_V"] == pytest.approx(fit_case(bench, "model_fit_run.txt")["STEP_PER_V"], rel=0.01)


def test_swapped_edges(bench):
    found = fit_case(bench, "model_fit_swapped.txt")
    assert found["GATE_OPEN_TAU_NS"] == pytest.approx(0.08, rel=0.15)
    assert found["GATE_CLOSE_TAU_NS"] == pytest.approx(0.03, rel=0.15)


def test_truncated_run_fails(bench):
    with pytest.raises(model_fit.FitError):
        fit_case(bench, "model_fit_truncated.txt")


def test_failed_measure_is_missing():
    found = model_fit.printed_values("level4 = 1.2e-01\nlevel12 = failed\n")
    assert found == {"level4": 0.12}
    with pytest.raises(model_fit.FitError):
        model_fit.take(found, "level12")


def test_step_slope_sign():
    levels = np.array([0.16, 0.13, 0.10, 0.07])
    rising = 0.02 * (1 + 9.0 * (0.115 - levels))
    step, per_volt = model_fit.step_against_level(levels, rising, 0.115)
    assert step == pytest.approx(0.02, rel=1e-6)
    assert per_volt == pytest.approx(9.0, rel=1e-6)
    step, per_volt = model_fit.step_against_level(levels[::-1], rising, 0.115)
    assert per_volt < 0


def test_drift_order():
    steps = 0.02 * (1 - 0.003 * np.arange(12))
    assert model_fit.drift(steps) == pytest.approx(0.003, rel=1e-6)
    assert model_fit.drift(steps[::-1]) < 0
    with pytest.raises(model_fit.FitError):
        model_fit.drift(-steps)


def test_settling_and_droop():
    times = np.arange(24) * 0.25e-6
    levels = 0.12 + 0.03 * np.exp(-times / 1.2e-6)
    final, error, constant = model_fit.settling(times, levels)
    assert (final, error, constant) == pytest.approx((0.12, 0.03, 1.2e-6), rel=1e-3)
    assert model_fit.droop(times, 1.34 - 10.0 * times) == pytest.approx(10.0, rel=1e-6)
    assert model_fit.droop(times, 1.34 + 10.0 * times) == pytest.approx(-10.0, rel=1e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.settling(times[:3], levels[:3])


def test_values_file_needs_every_parameter():
    with pytest.raises(model_fit.FitError):
        model_fit.values_text({"STEP_MV": 20.0})
