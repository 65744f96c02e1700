"""Photon steps at the storage node"""

import argparse
import sys

import numpy as np

from measure.trace import MeasureError, read_trace, value_at


def steps_at(time, value, events, before, after):
    """Drop of the node across each event, from `before` ahead of it to `after` behind it."""
    events = np.asarray(events, dtype=float)
    if events.size == 0:
        raise MeasureError("no events")
    drops = value_at(time, value, events - before) - value_at(time, value, events + after)
    if np.mean(drops) <= 0:
        raise MeasureError(f"the node rises by {-np.mean(drops) * 1e3:.3g} mV a step on average, so it is no count staircase")
    return drops


def spread_pct(steps):
    """Largest deviation of a step from the mean of all, in percent of the mean."""
    steps = np.asarray(steps, dtype=float)
    mean = steps.mean()
    return float(np.max(np.abs(steps - mean)) / mean * 100)


def read_events(arguments):
    """Event times from a file, or from a first time, a period and a count."""
    if arguments.events:
        try:
            return np.loadtxt(arguments.events, ndmin=1)
        except (OSError, ValueError) as error:
            raise MeasureError(f"{arguments.events}: {error}") from None
    if None in (arguments.first, arguments.period, arguments.count):
        raise MeasureError("give --events, or --first, --period and --count")
    return arguments.first + arguments.period * np.arange(arguments.count)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Steps of a count staircase")
    parser.add_argument("trace", help="wrdata file: time and voltage of each node")
    parser.add_argument("--nodes", type=int, default=1,
                        help="nodes in the file, whose steps follow each other in file order")
    parser.add_argument("--events", help="file of event times in seconds, one a line")
    parser.add_argument("--first", type=float, help="first event (s), in place of --events")
    parser.add_argument("--period", type=float, help="time between events (s)")
    parser.add_argument("--count", type=int, help="number of events")
    parser.add_argument("--before", type=float, default=5e-9)
    parser.add_argument("--after", type=float, default=20e-9)
    parser.add_argument("--spread", type=int, action="append", default=[], help="print the spread of the first N steps")
    parser.add_argument("--figure", action="append", default=[], help="NAME=N: print the spread of the first N steps as NAME")
    parser.add_argument("--prefix", default="step")
    arguments = parser.parse_args(argv)
    try:
        if arguments.nodes < 1:
            raise MeasureError("--nodes must be at least 1")
        events = read_events(arguments)
        traces = [read_trace(arguments.trace, column=2 * node + 1) for node in range(arguments.nodes)]
        figures = [(f"{arguments.prefix}_spread{count}_pct", count) for count in arguments.spread]
        for text in arguments.figure:
            name, _, count = text.partition("=")
            if not name or not count.isdigit():
                raise MeasureError(f"--figure {text}: give NAME=N")
            figures.append((name, int(count)))
        steps = np.concatenate([steps_at(time, value, events, arguments.before, arguments.after)
                                for time, value in traces])
        for name, count in figures:
            if steps.size < count:
                raise MeasureError(f"{steps.size} steps, fewer than {count}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"measured {steps.size} steps", file=sys.stderr)
    for index, step in enumerate(steps):
        print(f"{arguments.prefix}{index + 1}_mv = {step * 1e3:.4f}")
    print(f"{arguments.prefix}_mean_mv = {steps.mean() * 1e3:.4f}")
    for name, count in figures:
        print(f"{name} = {spread_pct(steps[:count]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
