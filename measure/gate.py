"""Gate edges from step against photon time"""

import argparse
import sys

import numpy as np

from measure.trace import MeasureError


def read_profile(path):
    """Photon delay after the window opens (s) and its step (V), in delay order."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 3 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: needs at least three rows of delay and step")
    order = np.argsort(table[:, 0])
    return table[order, 0], table[order, 1]


def read_log(path):
    """Profile and full step from the `profile DELAY STEP` and `full STEP` lines of a bench log."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    rows, full = [], None
    try:
        for line in lines:
            words = line.split()
            if words[:1] == ["profile"]:
                rows.append((float(words[1]), float(words[2])))
            elif words[:1] == ["full"]:
                full = float(words[1])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: unreadable line '{line}'") from None
    if full is None or len(rows) < 3:
        raise MeasureError(f"{path}: needs a full step and at least three profile lines")
    table = np.array(sorted(rows))
    return table[:, 0], table[:, 1], full


def edges(delay, step, full):
    """Delays at which the step crosses half of the full step, rising and then falling."""
    if full <= 0:
        raise MeasureError("the full step must be positive")
    above = step >= full / 2
    if not above.any():
        raise MeasureError("no photon gave half a full step")
    first, last = np.argmax(above), len(above) - 1 - np.argmax(above[::-1])
    if first == 0 or last == len(above) - 1:
        raise MeasureError("the profile does not start and end outside the window")
    if not above[first:last + 1].all():
        raise MeasureError("the profile falls below half a step inside the window")

    def crossing(low, high):
        share = (full / 2 - step[low]) / (step[high] - step[low])
        return delay[low] + share * (delay[high] - delay[low])

    return crossing(first - 1, first), crossing(last + 1, last)


def share_pct(step, full):
    return float(abs(step) / full * 100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate edges and shares of a full step")
    parser.add_argument("profile", nargs="?", help="table of photon delay (s) and step (V)")
    parser.add_argument("--full", type=float, help="full step (V)")
    parser.add_argument("--log", help="bench log with profile and full lines, in place of both")
    arguments = parser.parse_args(argv)
    try:
        if arguments.log:
            delay, step, full = read_log(arguments.log)
        elif arguments.profile and arguments.full is not None:
            (delay, step), full = read_profile(arguments.profile), arguments.full
        else:
            raise MeasureError("give a profile and --full, or --log")
        opening, closing = edges(delay, step, full)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gate_open_ns = {opening * 1e9:.4f}")
    print(f"gate_close_ns = {closing * 1e9:.4f}")
    print(f"gate_width_ns = {(closing - opening) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
