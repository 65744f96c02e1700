"""Flatness bench source tests"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flatness_sources", ROOT / "scripts" / "flatness_sources.py")
sources = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sources)


def test_committed_sources_are_current(tmp_path):
    print("regenerating the flatness sources", flush=True)
    fresh = tmp_path / "flatness_sources.spice"
    sources.main(["--out", str(fresh)])
    assert fresh.read_text() == sources.OUT.read_text()


def test_counts_and_holds():
    print("photons a pixel and the hold before each cycle photon", flush=True)
    assert [len(sources.photon_windows(pixel)) for pixel in range(8)] == [3 + 3 * pixel for pixel in range(8)]
    runs = sources.runs()
    for cycle, (first, count) in enumerate(runs[1:]):
        photon = sources.photon_windows(0)[cycle]
        assert first + sources.WARM == photon
        previous_end = runs[cycle][0] + runs[cycle][1]
        assert (first - previous_end) * sources.PERIOD >= 100e-6


def clock_level(points, time):
    """Level of a PWL clock at a time, by straight lines between its points."""
    points = list(points)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_clock_runs_with_windows_and_rests_high():
    print("clock low in every window's period, high through the holds", flush=True)
    points = list(sources.clock_points(running=False))
    times = [time for time, _ in points]
    assert times == sorted(times)
    first, count = sources.runs()[1]
    for period in (first, first + count - 1):
        assert clock_level(points, period * sources.PERIOD + 10e-9) == 1
        assert clock_level(points, period * sources.PERIOD + 40e-9) == 0
    previous_end = sources.runs()[0][0] + sources.runs()[0][1]
    for hold in (previous_end + 10, first - 10):
        assert clock_level(points, hold * sources.PERIOD + 40e-9) == 1


def test_clock_falls_before_the_window():
    print("the clock falls 2.5 ns before each window opens", flush=True)
    windows = list(sources.window_points(running=False))
    clock = list(sources.clock_points(running=False))
    opening = [time for time, level in windows[0::4]]
    falling = [time for time, level in clock[1::4]]
    assert len(falling) == len(opening)
    assert all(abs(open_time - fall - 2.5e-9) < 1e-15 for open_time, fall in zip(opening, falling))
