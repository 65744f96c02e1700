"""Controller timing tests"""

import re
from pathlib import Path

import pytest

from measure import timing

ROOT = Path(__file__).resolve().parents[1]

RTL_TEXT = """
  parameter int SLOT_CLOCKS = 250
) (
  localparam logic [7:0] SETTLE4_LAST    = 8'd143;
  localparam logic [7:0] SETTLE3_LAST    = 8'd111;
  localparam logic [7:0] SETTLE2_LAST    = 8'd87;
  localparam logic [7:0] SETTLE1_LAST    = 8'd71;
  localparam logic [7:0] SETTLE0_LAST    = 8'd63;
  localparam logic [7:0] COUNT_LAST      = 8'd7;
  localparam logic [7:0] COMPARE_LAST    = 8'd15;
  localparam logic [7:0] COMPARE_PULSE   = 8'd14;
  localparam logic [7:0] SIGNAL_SAMPLE   = 8'd40;
  localparam logic [7:0] RESET_SAMPLE    = 8'd82;
  localparam logic [7:0] SLOT_LAST       = 8'(SLOT_CLOCKS - 1);
"""


def test_known_trim_length():
    print("trim length from a known table", flush=True)
    bits = 2 + 144 + 112 + 88 + 72 + 64 + 5 * 26
    assert timing.trim_clocks(text=RTL_TEXT) == bits + (64 + 64 + 26) + 66
    assert timing.trim_clocks(rounding=False, text=RTL_TEXT) == bits + 66


def test_longer_first_settle_moves_every_later_phase():
    print("first settle of 200 clocks", flush=True)
    text = RTL_TEXT.replace("8'd143", "8'd199")
    assert timing.trim_clocks(text=text) == timing.trim_clocks(text=RTL_TEXT) + 56
    assert timing.exposures(text=text)[0] == (204, 8)
    assert timing.exposures(text=text)[1] == (286 + 56, 8)


def test_exposures_and_compares_in_order():
    print("exposed windows and decisions", flush=True)
    runs = timing.exposures(text=RTL_TEXT)
    assert runs[:2] == [(148, 8), (286, 8)]
    assert runs[-2:] == [(678, 4), (746, 4)]
    assert timing.compares(text=RTL_TEXT) == [171, 309, 423, 521, 611, 765]


def test_missing_constant_fails():
    print("RTL without SETTLE_LAST", flush=True)
    with pytest.raises(timing.TimingError, match="SETTLE2_LAST"):
        timing.phase_lengths(RTL_TEXT.replace("SETTLE2_LAST", "SETTLE2_END"))


def test_slot_from_parameter():
    print("slot of 250 clocks from the parameter", flush=True)
    assert timing.phase_lengths(RTL_TEXT)["slot"] == 250
    assert timing.phase_lengths(RTL_TEXT.replace("= 250", "= 100"))["slot"] == 100


def test_missing_slot_fails():
    print("RTL without SLOT_CLOCKS", flush=True)
    with pytest.raises(timing.TimingError, match="SLOT_CLOCKS"):
        timing.phase_lengths(RTL_TEXT.replace("SLOT_CLOCKS = 250", "SLOTS = 250"))


def test_garbled_count_fails():
    print("count phase of nine windows", flush=True)
    with pytest.raises(timing.TimingError, match="9 windows"):
        timing.phase_lengths(RTL_TEXT.replace("8'd7;", "8'd8;"))


def test_column_deck_follows_the_rtl():
    print("column deck parameters against the RTL", flush=True)
    deck = (ROOT / "benches" / "column.sp").read_text()
    found = dict(re.findall(r"(\w+)=(\d+)\b", " ".join(re.findall(r"(?m)^\.param (.*)$", deck))))
    phases = timing.phase_lengths()
    assert [int(found[f"settle{bit}"]) for bit in (4, 3, 2, 1, 0)] == phases["settle"]
    assert int(found["compare"]) == phases["compare"]
    assert int(found["sync"]) == timing.SYNC_CLOCKS
