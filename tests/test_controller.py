# ingate controller benches
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
SOURCES = [RTL / "controller.sv", RTL / "controller_cosim.sv"]


def run_bench(folder, bench, top):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("Icarus Verilog (iverilog and vvp) is not installed")

    # compile the bench
    image = folder / f"{top}.vvp"
    print(f"compiling {bench}", flush=True)
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", top, "-o", str(image),
         *map(str, SOURCES), str(RTL / "tb" / bench)],
        capture_output=True, text=True)
    print(build.stdout + build.stderr, flush=True)
    assert build.returncode == 0, f"iverilog failed on {bench}"

    # run it and keep the log
    print(f"running {top}", flush=True)
    run = subprocess.run([vvp, "-n", str(image)], cwd=folder,
                         capture_output=True, text=True)
    print(run.stdout + run.stderr, flush=True)
    assert run.returncode == 0, f"vvp failed on {bench}"
    return run.stdout


@pytest.mark.parametrize("bench, top", [
    ("reset_test.sv", "reset_test"),
    ("controller_tb.sv", "controller_tb"),
])
def test_controller_bench(tmp_path, bench, top):
    log = run_bench(tmp_path, bench, top)
    assert "failures = 0" in log.splitlines(), f"{top} reported failures"
