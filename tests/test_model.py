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
STEP_MV = 20.0
STEP_LEVEL_V = 0.12
STEP_PER_V = 5.0
STEP_DRIFT = 0.01
LEVEL_V = 0.02 + 0.5 * (0.2 - 0.16 * 8 / 32)
RELEASE_MV = 8.0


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


def test_twenty_photons_in_an_open_window(probe):
    print("20 photons in a window held open, vwl 0.1 V", flush=True)
    first = STEP_MV * (1 + STEP_PER_V * (STEP_LEVEL_V - LEVEL_V))
    expected = first * sum(1 - STEP_DRIFT * n for n in range(20))
    assert probe["window_level_v"] == pytest.approx(LEVEL_V, abs=1e-6)
    assert probe["open_window_drop_mv"] == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(398.2)


def test_gate_mid_window_against_outside(probe):
    print("one photon mid-window, one 10 ns after the line shuts", flush=True)
    middle = 0.75
    share = 1 / ((1 + math.exp(-(middle + 0.3) / 0.06)) * (1 + math.exp((middle - 1.5 + 0.25) / 0.08)))
    first = STEP_MV * (1 + STEP_PER_V * (STEP_LEVEL_V - LEVEL_V))
    assert probe["mid_window_drop_mv"] == pytest.approx(first * share, abs=0.01)
    assert abs(probe["outside_drop_mv"]) < 1e-6
    # the photon outside did not advance the count
    assert probe["after_outside_drop_mv"] == pytest.approx(first * share, abs=0.01)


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
