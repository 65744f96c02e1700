"""Datasheet plots from recorded runs"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.gate import read_log  # noqa: E402
from measure.trace import read_trace  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def new_axes(xlabel, ylabel):
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=120)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    return figure, axes


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def step_against_code(log, out):
    """Column mean step for each code and corner, from a code-sweep log."""
    points = {}
    for corner, code, step in re.findall(r"(?m)^mismatch (\w+) code=([\d.]+):.*?column_mean_mv=([-\d.e]+)", Path(log).read_text()):
        points.setdefault(corner, []).append((float(code), float(step)))
    if not points:
        raise SystemExit(f"{log}: no code-sweep lines")
    figure, axes = new_axes("code", "step (mV)")
    for corner in CORNERS:
        if corner in points:
            code, step = np.array(sorted(points[corner])).T
            axes.plot(code, step, marker="o", label=corner)
    axes.axhline(20, color="grey", linewidth=0.8)
    axes.legend()
    save(figure, out)


def gate_profile(logs, out):
    """Share of a full step against photon delay, one line per corner."""
    figure, axes = new_axes("photon delay after the window opens (ns)", "share of a full step (%)")
    for corner, log in logs:
        delay, step, full = read_log(log)
        axes.plot(delay * 1e9, step / full * 100, marker="o", label=corner)
    axes.axvspan(0, 1.5, color="grey", alpha=0.15)
    axes.legend()
    save(figure, out)


def staircase(trace, out):
    """Storage node of the flatness bench."""
    time, value = read_trace(trace)
    figure, axes = new_axes("time (ms)", "storage node (V)")
    axes.plot(time * 1e3, value, linewidth=0.8)
    save(figure, out)


def trimmed_codes(samples, out):
    """Histogram of the trimmed code over the mismatch samples, from the production trim."""
    rows = np.loadtxt(samples, ndmin=2)
    codes = rows[:, 1].astype(int)
    figure, axes = new_axes("trimmed code", "samples")
    edges = np.arange(codes.min() - 1.5, codes.max() + 2.5)
    axes.hist(codes, bins=edges, rwidth=0.8)
    axes.set_xticks(range(codes.min() - 1, codes.max() + 2))
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("--code-sweep", help="log of make code-sweep")
    parser.add_argument("--gate", action="append", default=[], help="CORNER=run.log of the gate bench")
    parser.add_argument("--staircase", help="store.txt of the flatness bench")
    parser.add_argument("--trim", help="samples.txt of the production trim")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.code_sweep:
        step_against_code(arguments.code_sweep, folder / "step_against_code.png")
    if arguments.gate:
        gate_profile([text.split("=", 1) for text in arguments.gate], folder / "gate_profile.png")
    if arguments.staircase:
        staircase(arguments.staircase, folder / "staircase.png")
    if arguments.trim:
        trimmed_codes(arguments.trim, folder / "trimmed_codes.png")


if __name__ == "__main__":
    main()
