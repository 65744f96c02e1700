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
