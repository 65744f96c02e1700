#!/usr/bin/env python3
"""Production trim on the model over the mismatch samples"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import model_fit  # noqa: E402

PIXELS = 8
MISMATCH_CODE = 17
RIG = ROOT / "benches" / "parts" / "rig.spice"
WINDOW_RISE_NS, WINDOW_NS, PHOTON_NS = 25.05, 1.5, 25.85


class TrimError(Exception):
    """A sample or a run that can't be read."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def read_values(path):
    """The model's parameters from a values file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"{path}: {error}") from None
    found = {name: float(value) for name, value in
             re.findall(r"parameter real (\w+) = (\S+);", text)}
    missing = [name for name in model_fit.NAMES if name not in found]
    if missing:
        raise TrimError(f"{path} gives no {', '.join(missing)}")
    return found


def trim_levels(path=RIG):
    """The trim string's levels of the bench rig, which the model's fit took its taps from."""
    try:
        return model_fit.bench_levels(Path(path).read_text())
    except (OSError, model_fit.FitError) as error:
        raise TrimError(f"no trim levels from {path}: {error}") from None


def model_step_mv(values, code, levels):
    """The model's first step at a code's settled level, for a photon at mid-window."""
    vtrim_hi, vtrim_lo = levels
    level = values["LEVEL_SHIFT_V"] + values["LEVEL_GAIN"] * (vtrim_hi - (vtrim_hi - vtrim_lo) * code / 32)
    opening = WINDOW_RISE_NS + values["WINDOW_OPEN_DELAY_NS"] + values["GATE_OPEN_NS"]
    closing = WINDOW_RISE_NS + WINDOW_NS + values["WINDOW_CLOSE_DELAY_NS"] + values["GATE_CLOSE_NS"]
    share = model_fit.gate_share(PHOTON_NS, opening, values["GATE_OPEN_TAU_NS"], closing, values["GATE_CLOSE_TAU_NS"])
    return values["STEP_GAIN"] * (values["CUT_V"] - level) * 1e3 * float(share)


def sample_steps(log):
    """Each pixel's step in mV from a mismatch run's log."""
    found = model_fit.printed_values(log)
    try:
        return [(found[f"before{pixel}"] - found[f"after{pixel}"]) * 1e3 for pixel in range(PIXELS)]
    except KeyError as missing:
        raise TrimError(f"the mismatch run printed no {missing.args[0]}") from None


def sample_offset(log):
    """The comparator's offset in mV, pixel side against reference, from an offset run's log."""
    found = model_fit.printed_values(log)
    if "offset_mv" not in found:
        raise TrimError("the offset run printed no offset_mv")
    return found["offset_mv"]


def sample_logs(folder, bench, samples):
    logs = []
    for sample in range(1, samples + 1):
        path = Path(folder) / "spec" / bench / f"tt_sample_{sample}" / "run.log"
        try:
            logs.append(path.read_text())
        except OSError as error:
            raise TrimError(f"{path}: {error}") from None
    return logs


def trim_sample(folder, scales, offset_mv, levels, vvp):
    """Trimmed code and the steps after trim of one sample. The model's comparator takes
    the offset with the opposite sign, because it decides on col - ref_out + offset."""
    run = subprocess.run([vvp, "-n", str(folder / "production_trim.vvp"),
                          *(f"+scale{pixel}={scale:.6f}" for pixel, scale in enumerate(scales)),
                          f"+offset={-offset_mv:.6f}", f"+vtrim_hi={levels[0]:.6g}", f"+vtrim_lo={levels[1]:.6g}"],
                         cwd=folder, capture_output=True, text=True)
    found = model_fit.printed_values(run.stdout)
    if run.returncode != 0 or "trimmed_code" not in found:
        raise TrimError(f"the model's trim failed: {run.stdout[-400:]}{run.stderr[-400:]}")
    try:
        return int(found["trimmed_code"]), [found[f"step{pixel}_mv"] for pixel in range(PIXELS)]
    except KeyError as missing:
        raise TrimError(f"the model's trim printed no {missing.args[0]}") from None


def compile_bench(folder, values):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise TrimError("Icarus Verilog (iverilog and vvp) is not installed")
    shutil.copy(values, folder / "ingate_model_values.svh")
    package = ROOT / "model" / "ingate_model_parameters.sv"
    sources = [package, *sorted(path for path in (ROOT / "model").glob("*.sv") if path != package),
               ROOT / "rtl" / "controller.sv", ROOT / "benches" / "production_trim.sv"]
    build = subprocess.run([iverilog, "-g2012", "-I", str(folder), "-s", "production_trim",
                            "-o", str(folder / "production_trim.vvp"), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise TrimError(f"iverilog failed: {build.stdout}{build.stderr}")
    return vvp


def summary(codes, steps):
    codes, steps = np.asarray(codes), np.asarray(steps)
    lines = [f"samples = {len(codes)}",
             f"code_mean = {codes.mean():.3f}",
             f"code_sigma = {codes.std(ddof=1):.3f}",
             f"code_min = {codes.min()}",
             f"code_max = {codes.max()}",
             f"step_mean_mv = {steps.mean():.4f}",
             f"step_sigma_mv = {steps.std(ddof=1):.4f}",
             f"step_sigma_pct = {steps.std(ddof=1) / steps.mean() * 100:.3f}",
             f"step_min_mv = {steps.min():.4f}",
             f"step_max_mv = {steps.max():.4f}",
             f"trim_pixel_mean_mv = {steps[:, 0].mean():.4f}",
             f"trim_pixel_sigma_pct = {steps[:, 0].std(ddof=1) / steps[:, 0].mean() * 100:.3f}"]
    for code in range(codes.min(), codes.max() + 1):
        lines.append(f"code{code}_samples = {int(np.sum(codes == code))}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", required=True, help="signoff's output folder of the mismatch bench at tt")
    parser.add_argument("--offset", required=True, help="signoff's output folder of the offset bench at tt")
    parser.add_argument("--values", required=True, help="the model's values file from the model bench at tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", default="build/production_trim")
    options = parser.parse_args(arguments)
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        values = read_values(options.values)
        levels = trim_levels()
        reference = model_step_mv(values, MISMATCH_CODE, levels)
        progress(f"model step at code {MISMATCH_CODE}: {reference:.3f} mV")
        vvp = compile_bench(folder, options.values)
        steps = [sample_steps(log) for log in sample_logs(options.mismatch, "mismatch", options.samples)]
        offsets = [sample_offset(log) for log in sample_logs(options.offset, "offset", options.samples)]

        # trim each sample with its own pixels and comparator
        codes, trimmed, rows = [], [], []
        for sample, (pixel_steps, offset) in enumerate(zip(steps, offsets), start=1):
            scales = [step / reference for step in pixel_steps]
            code, after = trim_sample(folder, scales, offset, levels, vvp)
            progress(f"sample {sample}: pixel 0 {pixel_steps[0]:.3f} mV at code {MISMATCH_CODE}, "
                     f"offset {offset:+.3f} mV, code {code}, steps after trim {min(after):.3f} to {max(after):.3f} mV")
            codes.append(code)
            trimmed.append(after)
            rows.append(f"{sample} {code} {offset:.4f} " + " ".join(f"{step:.4f}" for step in after))
    except TrimError as error:
        progress(f"error: {error}")
        return 1
    if not all(math.isfinite(step) for row in trimmed for step in row):
        progress("error: a step after trim is not a number")
        return 1

    # report both spreads
    (folder / "samples.txt").write_text("# sample code offset_mv step0_mv ... step7_mv\n" + "\n".join(rows) + "\n")
    lines = summary(codes, trimmed)
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
