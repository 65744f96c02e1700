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
    module.VTRIM_HI, module.VTRIM_LO = 0.22, 0.01
    return module


def fit_case(bench, name):
    print(f"fitting {name}")
    found = model_fit.printed_values((CASES / name).read_text())
    noise = model_fit.printed_values((CASES / "model_noise_run.txt").read_text())
    return bench.fit_parameters(found, noise, bench.run_schedule())


def step_at(parameters, level):
    return parameters["STEP_GAIN"] * (parameters["CUT_V"] - level) * 1e3


def test_known_column(bench):
    found = fit_case(bench, "model_fit_run.txt")

    # the synthetic bucket, 0.06 mV a millivolt below a cut-off of 0.45 V
    assert found["STEP_GAIN"] == pytest.approx(0.06, rel=0.01)
    assert found["CUT_V"] == pytest.approx(0.45, abs=0.002)
    assert step_at(found, 0.12) == pytest.approx(19.8, rel=0.01)
    assert found["STEP_DRIFT"] == pytest.approx(0.002, rel=0.1)
    assert found["LEVEL_GAIN"] == pytest.approx(0.8, rel=0.01)
    assert found["LEVEL_SHIFT_V"] == pytest.approx(0.04, abs=0.001)
    assert found["LEVEL_TAU_US"] == pytest.approx(1.1, rel=0.02)
    assert found["LEVEL_LIFT_MV"] == pytest.approx(0.07, rel=0.1)

    # gate edges
    assert found["WINDOW_OPEN_DELAY_NS"] == pytest.approx(0.14, abs=1e-6)
    assert found["WINDOW_CLOSE_DELAY_NS"] == pytest.approx(0.15, abs=1e-6)
    assert found["GATE_OPEN_NS"] == pytest.approx(0.1, abs=0.01)
    assert found["GATE_CLOSE_NS"] == pytest.approx(-0.3, abs=0.01)
    assert found["GATE_OPEN_TAU_NS"] == pytest.approx(0.03, rel=0.15)
    assert found["GATE_CLOSE_TAU_NS"] == pytest.approx(0.08, rel=0.15)

    # hold, release and readout
    assert found["DROOP_MV_PER_US"] == pytest.approx(0.004, rel=0.01)
    assert found["RELEASE_MV"] == pytest.approx(10.0, abs=0.01)
    assert found["REFERENCE_RELEASE_MV"] == pytest.approx(8.5, abs=0.01)
    assert found["FOLLOWER_GAIN"] == pytest.approx(0.85, rel=1e-6)
    assert found["NOISE_MV"] == pytest.approx(0.43, rel=1e-6)


def test_doubled_step(bench):
    found = fit_case(bench, "model_fit_doubled.txt")
    assert step_at(found, 0.12) == pytest.approx(2 * 19.8, rel=0.01)
    assert found["CUT_V"] == pytest.approx(fit_case(bench, "model_fit_run.txt")["CUT_V"], abs=0.002)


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


def test_step_line_sign():
    levels = np.array([0.19, 0.15, 0.11, 0.07])
    steps = 0.06 * (0.45 - levels)
    assert model_fit.step_line(levels, steps) == pytest.approx((0.06, 0.45), rel=1e-6)
    assert model_fit.step_line(levels, 2 * steps) == pytest.approx((0.12, 0.45), rel=1e-6)
    # levels in the wrong order make the step rise with the level
    with pytest.raises(model_fit.FitError):
        model_fit.step_line(levels[::-1], steps)
    with pytest.raises(model_fit.FitError):
        model_fit.step_line(levels, -steps)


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
        model_fit.values_text({"STEP_GAIN": 0.06})


def test_count_lift_over_a_trend():
    times = (np.arange(6) + 0.4) * 50e-9
    counts = [(2.5 * 50e-9, 7), (3.5 * 50e-9, 7)]
    held = np.array([sum(n * np.exp(-(t - c) / 1.4e-6) for c, n in counts if c < t) for t in times])
    falling = 0.143 - 2e-3 * times / 1e-6 + 0.18e-3 * held
    assert model_fit.count_lift(times, falling, counts, 1.4e-6) == pytest.approx(0.18e-3, rel=1e-6)
    assert model_fit.count_lift(times, 0.143 + 2 * 0.18e-3 * held, counts, 1.4e-6) == pytest.approx(0.36e-3, rel=1e-6)
    # counts after every level, or a run cut short, can't give a lift
    with pytest.raises(model_fit.FitError):
        model_fit.count_lift(times, falling, [(1e-6, 7)], 1.4e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.count_lift(times[:3], falling[:3], counts, 1.4e-6)


def test_step_errors_take_the_largest_magnitude():
    transistor = {8: 18.0, 16: 21.0, 24: 24.0}
    errors, worst = model_fit.step_errors(transistor, {8: 18.18, 16: 20.37, 24: 24.0})
    assert errors == pytest.approx({8: 1.0, 16: -3.0, 24: 0.0})
    assert worst == pytest.approx(3.0)
    errors, worst = model_fit.step_errors(transistor, {8: 17.46, 16: 21.21, 24: 24.0})
    assert errors == pytest.approx({8: -3.0, 16: 1.0, 24: 0.0})
    assert worst == pytest.approx(3.0)
    # a doubled model step is 100% off
    doubled = {code: 2 * step for code, step in transistor.items()}
    assert model_fit.step_errors(transistor, doubled)[1] == pytest.approx(100.0)
    with pytest.raises(model_fit.FitError):
        model_fit.step_errors(transistor, {8: 18.0, 16: 21.0})
    with pytest.raises(model_fit.FitError):
        model_fit.step_errors({**transistor, 16: 0.0}, transistor)


def test_check_steps(bench):
    found = {}
    for code in bench.CHECK_CODES:
        for pixel in range(bench.PIXELS):
            found[f"check{code}_{pixel}_before"] = 1.3475
            found[f"check{code}_{pixel}_after"] = 1.3475 - 8 * (0.021 if pixel == 3 else 0.02)
    steps = bench.check_steps(found)
    assert steps == pytest.approx({code: 20.125 for code in bench.CHECK_CODES}, rel=1e-9)
    del found["check16_5_after"]
    with pytest.raises(model_fit.FitError):
        bench.check_steps(found)


def test_bench_levels():
    text = "* rig\n.param vtrim_hi=0.26 vtrim_lo=0.01 vq=0.9 vtransfer=0.5\n.param swing0={swing}\n"
    assert model_fit.bench_levels(text) == pytest.approx((0.26, 0.01))
    assert model_fit.bench_levels(text.replace("0.26", "0.22")) == pytest.approx((0.22, 0.01))
    # swapped, missing and garbled levels fail
    with pytest.raises(model_fit.FitError):
        model_fit.bench_levels(text.replace("vtrim_hi=0.26 vtrim_lo=0.01", "vtrim_hi=0.01 vtrim_lo=0.26"))
    with pytest.raises(model_fit.FitError):
        model_fit.bench_levels(text.replace("vtrim_lo=0.01 ", ""))
    with pytest.raises(model_fit.FitError):
        model_fit.bench_levels(text.replace("0.26", "{hi}"))
