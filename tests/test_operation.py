"""Operation bench scoring tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import operation  # noqa: E402

CLOCK = operation.CLOCK


def fake_run(counts, step=0.02, gain=0.85, reset_level=0.75):
    """Printed values of a run in which pixel p collected counts[p] after its reset sample."""
    found = {}
    start = operation.trim_done_time()
    for pixel in range(operation.PIXELS):
        slot = start + pixel * operation.SLOT_CLOCKS * CLOCK
        reset_edge = 2 * pixel + 2
        signal_edge = 2 * operation.PIXELS + 2 * pixel + 1
        found[f"sample{reset_edge}"] = slot + 82 * CLOCK
        found[f"col{reset_edge}"] = reset_level
        found[f"sample{signal_edge}"] = slot + operation.PIXELS * operation.SLOT_CLOCKS * CLOCK + 40 * CLOCK
        found[f"col{signal_edge}"] = reset_level - gain * step * counts[pixel]
        found[f"ref{signal_edge}"] = reset_level - gain * 0.160
    return found


def photons_for(counts):
    """Windows between each pixel's reset sample and its next signal sample."""
    first = round(operation.trim_done_time() / CLOCK)
    photons = {}
    for pixel, count in enumerate(counts):
        start = first + pixel * operation.SLOT_CLOCKS + 90
        photons[pixel] = [start + 3 * index for index in range(count)]
    return photons


def test_known_counts_read_back():
    counts = [0, 1, 2, 3, 5, 8, 13, 21]
    errors, lines = operation.reads(fake_run(counts), photons_for(counts))
    print("\n".join(lines))
    assert errors == 0


def test_doubled_step_is_caught():
    counts = [0, 1, 2, 3, 5, 8, 13, 21]
    errors, _ = operation.reads(fake_run(counts, step=0.04), photons_for(counts))
    assert errors == 7


def test_photon_before_reset_sample_is_not_counted():
    counts = [4] * 8
    photons = photons_for(counts)
    first = round(operation.trim_done_time() / CLOCK)
    photons[3].append(first + 3 * operation.SLOT_CLOCKS + 10)
    errors, lines = operation.reads(fake_run(counts), photons)
    assert errors == 0, lines


def test_swapped_samples_fail():
    counts = [2] * 8
    found = fake_run(counts)
    found["col4"], found["col19"] = found["col19"], found["col4"]
    errors, _ = operation.reads(found, photons_for(counts))
    assert errors == 1


def test_missing_sample_fails():
    counts = [1] * 8
    found = fake_run(counts)
    del found["sample6"]
    with pytest.raises(RuntimeError, match="sample6"):
        operation.reads(found, photons_for(counts))


def test_photon_while_selected_is_not_counted():
    counts = [4] * 8
    photons = photons_for(counts)
    slot = round(operation.second_frame_time() / CLOCK) + 3 * operation.SLOT_CLOCKS
    photons[3] += [slot, slot + 20, slot + operation.SIGNAL_SAMPLE - 1]
    assert all(operation.selected(3, window) for window in photons[3][-3:])
    errors, lines = operation.reads(fake_run(counts), photons)
    assert errors == 0, lines


def test_photon_before_select_is_counted():
    counts = [4] * 8
    photons = photons_for(counts)
    slot = round(operation.second_frame_time() / CLOCK) + 5 * operation.SLOT_CLOCKS
    photons[5].append(slot - 1)
    assert not operation.selected(5, slot - 1)
    errors, _ = operation.reads(fake_run(counts), photons)
    assert errors == 1


def test_schedule_rate_and_read_photons():
    photons = operation.schedule()
    windows = [window for pixel in photons for window in photons[pixel]]
    span = (operation.lit_end() - operation.restart_time() - operation.WARM) / 1e-6
    print(f"{len(windows)} photons in {span:.1f} us")
    assert 0.7 * span < len(windows) < 1.3 * span + 2 * operation.PIXELS
    slot_zero = round(operation.second_frame_time() / CLOCK)
    for pixel, chosen in photons.items():
        slot = slot_zero + pixel * operation.SLOT_CLOCKS
        edges = slot - 1 in chosen and slot + operation.SIGNAL_SAMPLE - 1 in chosen
        assert edges == (pixel < operation.LIT_SLOTS)
        if chosen:
            assert min(chosen) * CLOCK + operation.PHOTON_DELAY > operation.restart_time() + operation.WARM
    assert any(operation.selected(pixel, window) for pixel in photons for window in photons[pixel])


def test_schedule_is_seeded():
    assert operation.schedule(1) == operation.schedule(1)
    assert operation.schedule(1) != operation.schedule(2)
