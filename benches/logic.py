"""Logic bench: the controller on the column model, and the controller's reset test, in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import model_fit  # noqa: E402

MODEL = ROOT / "model"
VALUES = MODEL / "values"
RTL = ROOT / "rtl"
TESTBENCHES = RTL / "tb"
RIG = ROOT / "benches" / "parts" / "rig.spice"

# Any line that starts like the failures line must be exactly one.
FAILURES_START = re.compile(r"^\s*failures\s*[=:]")
FAILURES_LINE = re.compile(r"^failures = (\d+)$")


class BenchError(Exception):
    """A bench could not be compiled, run or read."""


def model_sources():
    """The model's files, its parameter package first."""
    package = MODEL / "ingate_model_parameters.sv"
    return [package] + sorted(path for path in MODEL.glob("*.sv") if path != package)


def trim_levels():
    """The trim string's levels of the bench rig, which the model's fit took its taps from."""
    try:
        vtrim_hi, vtrim_lo = model_fit.bench_levels(RIG.read_text())
    except (OSError, model_fit.FitError) as error:
        raise BenchError(f"no trim levels from {RIG}: {error}") from None
    return [f"+vtrim_hi={vtrim_hi:.6g}", f"+vtrim_lo={vtrim_lo:.6g}"]


def benches():
    """Each bench's top module, its sources, its include folders and its run arguments."""
    rtl = sorted(RTL.glob("*.sv"))
    return [
        ("logic_bench", [*model_sources(), *rtl, TESTBENCHES / "logic_bench.sv"], [VALUES], trim_levels()),
        ("reset_test", [*rtl, TESTBENCHES / "reset_test.sv"], [], []),
    ]


def failures(log):
    """The failure count in a bench's log, which must print exactly one failures line."""
    found = [line.strip() for line in log.splitlines() if FAILURES_START.match(line)]
    if not found:
        raise BenchError("the log has no failures line")
    if len(found) > 1:
        raise BenchError(f"the log has {len(found)} failures lines")
    match = FAILURES_LINE.match(found[0])
    if match is None:
        raise BenchError(f"garbled failures line: {found[0]!r}")
    return int(match.group(1))


def tools():
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in found.items() if path is None]
    if missing:
        raise BenchError(f"{' and '.join(missing)} not found, Icarus Verilog is needed")
    return found["iverilog"], found["vvp"]


def compile_bench(iverilog, folder, top, sources, includes):
    image = folder / f"{top}.vvp"
    command = [iverilog, "-g2012", "-Wall", *(f"-I{path}" for path in includes), "-s", top,
               "-o", str(image), *map(str, sources)]
    print(f"compiling {top}", file=sys.stderr, flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    if done.stdout or done.stderr:
        print(done.stdout + done.stderr, file=sys.stderr, flush=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top}")
    return image


def run_bench(vvp, folder, top, image, arguments=()):
    print(f"running {top}", file=sys.stderr, flush=True)
    done = subprocess.run([vvp, "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(log)
    print(log, file=sys.stderr, flush=True)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on {top}")
    if re.search(r"(?m)^(ERROR|FATAL|Error)\b", log):
        raise BenchError(f"vvp reported an error on {top}")
    return failures(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        iverilog, vvp = tools()
        total = 0
        for top, sources, includes, arguments in benches():
            image = compile_bench(iverilog, folder, top, sources, includes)
            count = run_bench(vvp, folder, top, image, arguments)
            print(f"{top}: {count} failures", file=sys.stderr, flush=True)
            total += count
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
