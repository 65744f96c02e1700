"""Column model tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CASES = Path(__file__).resolve().parent / "cases"
PROBE = CASES / "model_probe.sv"
TEST_VALUES = CASES / "model_values"

# the round values of tests/cases/model_values
STEP_GAIN = 0.05
CUT_V = 0.5
STEP_DRIFT = 0.01
LEVEL_V = 0.02 + 0.5 * (0.2 - 0.16 * 8 / 32)
RELEASE_MV = 8.0
FIRST_MV = STEP_GAIN * (CUT_V - LEVEL_V) * 1000


def sources():
    package = MODEL / "ingate_model_parameters.sv"
    return [package, *sorted(path for path in MODEL.glob("*.sv") if path != package), PROBE]


def compile_probe(folder, includes):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("Icarus Verilog (iverilog) is not installed")
    image = folder / "model_probe.vvp"
    print(f"compiling the model probe with {[str(path) for path in includes]}", flush=True)
    done = subprocess.run([iverilog, "-g2012", "-Wall", *(f"-I{path}" for path in includes), "-s", "model_probe",
                           "-o", str(image), *map(str, sources())], capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    return done, image


def run_probe(folder, values):
    done, image = compile_probe(folder, [values])
    assert done.returncode == 0, "iverilog failed on the model probe"
    vvp = shutil.which("vvp")
    if vvp is None:
        pytest.fail("Icarus Verilog (vvp) is not installed")
    print("running the model probe", flush=True)
    run = subprocess.run([vvp, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    print(run.stdout + run.stderr, flush=True)
    assert run.returncode == 0 and "probe done" in run.stdout, "the model probe did not finish"
    return {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (-?[\d.]+)$", run.stdout)}


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return run_probe(tmp_path_factory.mktemp("probe"), TEST_VALUES)


def mid_window_share():
    middle = 0.75
    return 1 / ((1 + math.exp(-(middle + 0.3) / 0.06)) * (1 + math.exp((middle - 1.5 + 0.25) / 0.08)))


def test_twenty_windows(probe):
    print("a photon at mid-window in each of 20 windows, vwl 0.1 V", flush=True)
    expected = FIRST_MV * mid_window_share() * sum(1 - STEP_DRIFT * n for n in range(20))
    assert probe["window_level_v"] == pytest.approx(LEVEL_V, abs=1e-6)
    assert FIRST_MV == pytest.approx(20.0)
    assert probe["twenty_windows_drop_mv"] == pytest.approx(expected, abs=0.05)


def test_charge_lands_at_the_clock_rise(probe):
    print("the store as the window shuts and after the next clock rise", flush=True)
    assert abs(probe["shut_drop_mv"]) < 1e-6
    assert probe["risen_drop_mv"] == pytest.approx(FIRST_MV * mid_window_share(), abs=0.01)


def test_one_count_a_window(probe):
    print("two short avalanches in one window", flush=True)
    first = 1 / ((1 + math.exp(-(0.25 + 0.3) / 0.06)) * (1 + math.exp((0.25 - 1.5 + 0.25) / 0.08)))
    assert probe["two_in_a_window_drop_mv"] == pytest.approx(FIRST_MV * first, abs=0.01)


def test_gate_mid_window_against_outside(probe):
    print("one photon mid-window, one 10 ns after the line shuts", flush=True)
    assert probe["mid_window_drop_mv"] == pytest.approx(FIRST_MV * mid_window_share(), abs=0.01)
    assert abs(probe["outside_drop_mv"]) < 1e-6
    # the photon outside did not advance the count
    assert probe["after_outside_drop_mv"] == pytest.approx(FIRST_MV * mid_window_share(), abs=0.01)


def test_parked_clock_counts_nothing(probe):
    print("a photon in a window with the clock parked high", flush=True)
    assert abs(probe["parked_drop_mv"]) < 1e-6


def test_reset_restores_the_release_level(probe):
    print("reset after three counts", flush=True)
    assert probe["release_drop_mv"] == pytest.approx(RELEASE_MV, abs=1e-3)


def test_comparator_sign(probe):
    print("a fresh store against the reference, then after 12 photons", flush=True)
    assert probe["decision_fresh"] == 1
    assert probe["decision_counted"] == 0


def test_typical_values_run(tmp_path):
    print("the probe with the committed typical values", flush=True)
    found = run_probe(tmp_path, MODEL / "values")
    assert found["decision_fresh"] == 1
    # one read, with read noise of about 0.4 mV rms
    values = (MODEL / "values" / "ingate_model_values.svh").read_text()
    release = float(re.search(r"RELEASE_MV = (\S+);", values).group(1))
    assert found["release_drop_mv"] == pytest.approx(release, abs=2.0)


def test_missing_values_file_fails(tmp_path):
    print("compiling with no values file on the include path", flush=True)
    done, image = compile_probe(tmp_path, [tmp_path])
    assert done.returncode != 0
    assert "ingate_model_values.svh" in done.stdout + done.stderr
    assert not image.exists()
