"""Controller timing"""

import re
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl" / "controller.sv"
CLOCK = 50e-9
RESET_CLOCKS = 2
# start passes two flops before the controller leaves idle
SYNC_CLOCKS = 2
COUNT_WINDOWS = 8
SETTLES = ("SETTLE4_LAST", "SETTLE3_LAST", "SETTLE2_LAST", "SETTLE1_LAST", "SETTLE0_LAST")
NAMES = (*SETTLES, "COUNT_LAST", "COMPARE_LAST", "COMPARE_PULSE", "SIGNAL_SAMPLE", "RESET_SAMPLE")


class TimingError(Exception):
    """The RTL's phase lengths could not be read."""


def phase_lengths(text=None):
    """Clocks of each trim phase and readout slot, read from the RTL's localparams."""
    if text is None:
        text = RTL.read_text()
    found = dict(re.findall(r"localparam\s+logic\s*\[7:0\]\s+(\w+)\s*=\s*8'd(\d+)\s*;", text))
    slot = re.search(r"parameter\s+int\s+SLOT_CLOCKS\s*=\s*(\d+)", text)
    missing = [name for name in NAMES if name not in found] + ([] if slot else ["SLOT_CLOCKS"])
    if missing:
        raise TimingError(f"the RTL gives no {', '.join(missing)}")
    last = {name: int(found[name]) for name in NAMES}
    if last["COUNT_LAST"] + 1 != COUNT_WINDOWS:
        raise TimingError(f"a count phase has {last['COUNT_LAST'] + 1} windows, expected {COUNT_WINDOWS}")
    return {"settle": [last[name] + 1 for name in SETTLES], "compare": last["COMPARE_LAST"] + 1,
            "compare_pulse": last["COMPARE_PULSE"], "signal_sample": last["SIGNAL_SAMPLE"],
            "reset_sample": last["RESET_SAMPLE"], "slot": int(slot.group(1))}


def trial_starts(text=None):
    """Clock after the start edge at which each trial's reset begins, the five bit trials
    and then the rounding trial, with the clock at which the trim ends. The start edge is
    the first rising edge of clk that samples start high."""
    phases = phase_lengths(text)
    settle, compare = phases["settle"], phases["compare"]
    busy = RESET_CLOCKS + COUNT_WINDOWS + compare
    starts, clock = [], SYNC_CLOCKS
    for trial in range(5):
        clock += settle[trial]
        starts.append(clock)
        clock += busy
    bits_end = clock
    starts.append(bits_end + settle[4])
    return starts, bits_end, starts[5] + busy + settle[4]


def trim_clocks(rounding=True, text=None):
    """Clocks from the start edge to trim_done."""
    final = phase_lengths(text)["settle"][4] + RESET_CLOCKS
    _, bits_end, rounding_end = trial_starts(text)
    return (rounding_end if rounding else bits_end) + final


def exposures(text=None):
    """First clock of each run of exposed windows after the start edge, with its length."""
    phases = phase_lengths(text)
    starts, _, _ = trial_starts(text)
    half = COUNT_WINDOWS // 2
    runs = [(start + RESET_CLOCKS, COUNT_WINDOWS) for start in starts[:5]]
    rounding = starts[5] + RESET_CLOCKS
    return runs + [(rounding, half), (rounding + half + phases["settle"][4], half)]


def compares(text=None):
    """Clock after the start edge at which each trial's decision is taken."""
    compare = phase_lengths(text)["compare"]
    starts, _, rounding_end = trial_starts(text)
    ends = [start + RESET_CLOCKS + COUNT_WINDOWS + compare - 1 for start in starts[:5]]
    return ends + [rounding_end - 1]
