"""Production trim script tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("production_trim", ROOT / "scripts" / "production_trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def mismatch_log(steps_mv):
    lines = []
    for pixel, step in enumerate(steps_mv):
        lines += [f"before{pixel}              =  1.339200e+00", f"after{pixel}               =  {1.3392 - step / 1e3:.6e}"]
    return "\n".join(lines) + "\n"


def test_sample_steps(script):
    steps = [20.0, 19.0, 21.0, 20.5, 18.0, 22.0, 20.0, 40.0]
    assert script.sample_steps(mismatch_log(steps)) == pytest.approx(steps, abs=1e-3)


def test_sample_missing_pixel_fails(script):
    log = mismatch_log([20.0] * 8).replace("after3", "afterx")
    with pytest.raises(script.TrimError):
        script.sample_steps(log)


def test_offset_sign_and_garble(script):
    assert script.sample_offset("offset_mv = -6.663e-01\n") == pytest.approx(-0.6663)
    assert script.sample_offset("offset_mv = 1.332e+00\n") == pytest.approx(1.332)
    with pytest.raises(script.TrimError):
        script.sample_offset("offset_mv = failed\n")


def test_model_step(script):
    values = script.read_values(CASES / "model_values" / "ingate_model_values.svh")
    levels = (0.22, 0.01)
    first = script.model_step_mv(values, 17, levels)
    # the round values: 0.05 mV a millivolt below 0.5 V, vwl 0.02 V + 0.5 tap, mid-window share 0.99934
    level = 0.02 + 0.5 * (0.22 - 0.21 * 17 / 32)
    assert first == pytest.approx(0.05 * (0.5 - level) * 1e3 * 0.99934, rel=1e-4)
    doubled = script.model_step_mv({**values, "STEP_GAIN": 2 * values["STEP_GAIN"]}, 17, levels)
    assert doubled == pytest.approx(2 * first)
    lower = script.model_step_mv(values, 8, levels)
    assert lower < first


def test_trim_levels(script, tmp_path):
    rig = tmp_path / "rig.spice"
    rig.write_text("* rig\n.param vtrim_hi=0.26 vtrim_lo=0.01 vq=0.9\n")
    assert script.trim_levels(rig) == pytest.approx((0.26, 0.01))
    with pytest.raises(script.TrimError):
        script.trim_levels(tmp_path / "absent.spice")


def test_values_need_every_parameter(script, tmp_path):
    path = tmp_path / "values.svh"
    path.write_text("parameter real STEP_GAIN = 0.06;\n")
    with pytest.raises(script.TrimError):
        script.read_values(path)
    with pytest.raises(script.TrimError):
        script.read_values(tmp_path / "absent.svh")


def test_summary_spreads(script):
    lines = script.summary([15, 16, 15, 14], [[20.0] * 8, [21.0] * 8, [19.0] * 8, [20.0] * 8])
    found = dict(line.split(" = ") for line in lines)
    assert float(found["code_mean"]) == pytest.approx(15.0)
    assert float(found["code_sigma"]) == pytest.approx(0.8165, abs=1e-3)
    assert float(found["step_mean_mv"]) == pytest.approx(20.0)
    assert int(found["code14_samples"]) == 1 and int(found["code15_samples"]) == 2
