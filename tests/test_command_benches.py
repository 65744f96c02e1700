"""Tests of the hold, held-code and NQS command benches' own measures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import held, hold, nqs  # noqa: E402
from measure import ngspice  # noqa: E402

MODELS = """* kit
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l}
.model nshort_model.1 nmos
+ level = 54 trnqsmod = 0 acnqsmod = 0
.model nshort_model.2 nmos
+ level = 54 trnqsmod = 0
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.model pshort_model.1 pmos
+ trnqsmod = 0
.ends
"""

NETLIST = """.subckt pixel_quad anode0 win vss
X0 xpixel0_node2 anode0 xpixel0_node2 xpixel0_node2 sky130_fd_pr__nfet_01v8_lvt ad=1 w=24
X1 xpixel0_store vss vss vss sky130_fd_pr__nfet_01v8 w=4
X2 xpixel0_bucket xpixel0_node2 win vss sky130_fd_pr__nfet_01v8_lvt
+ w=4 l=0.35
X3 xpixel0_store xpixel0_transfer xpixel0_fill vss sky130_fd_pr__nfet_01v8 w=1
X4 vrst rst xpixel0_store vss sky130_fd_pr__nfet_03v3_nvt w=0.42
.ends
"""


def test_trimmed_code_interpolates_in_either_order():
    print("code for 20 mV from two search codes", flush=True)
    assert hold.trimmed_code((8, 16.0), (24, 24.0)) == 16
    assert hold.trimmed_code((24, 24.0), (8, 16.0)) == 16
    assert hold.trimmed_code((8, 19.0), (24, 23.0)) == 12
    assert hold.trimmed_code((8, 30.0), (24, 40.0)) == 0
    assert hold.trimmed_code((8, 5.0), (24, 6.0)) == 31
    with pytest.raises(ngspice.RunError):
        hold.trimmed_code((8, 20.0), (24, 20.0))


def test_largest_change_picks_the_worst_of_either_sign():
    print("largest change from the nominal step", flush=True)
    assert hold.largest_change_pct(20.0, (21.0, 18.0)) == pytest.approx(10.0)
    assert hold.largest_change_pct(20.0, (18.0, 21.0)) == pytest.approx(10.0)
    assert hold.largest_change_pct(20.0, (40.0,)) == pytest.approx(100.0)
    with pytest.raises(ngspice.RunError):
        hold.largest_change_pct(0.0, (1.0,))


def test_header_at_replaces_temperature_and_supply():
    print("header copies at another temperature and supply", flush=True)
    header = ".include x.spice\n.temp 27\n.param vdd=1.7\n.param vrst=1.35\n"
    text = ngspice.header_at(header, temp=70, vdd=1.8)
    assert ".temp 70\n" in text and ".param vdd=1.8\n" in text and ".param vrst=1.35" in text
    with pytest.raises(ngspice.RunError):
        ngspice.header_at(".param vdd=1.8\n", temp=0)
    with pytest.raises(ngspice.RunError):
        ngspice.header_at(".temp 27\n", vdd=1.9)


def test_nqs_models_rename_and_switch_on():
    print("NQS copies of the kit's subcircuits", flush=True)
    text = nqs.nqs_models(MODELS, devices=("nfet_01v8",))
    assert ".subckt  sky130_fd_pr__nfet_01v8_nqs " in text
    assert "nshort_model_nqs.1" in text and "nshort_model_nqs.2" in text
    assert "trnqsmod = 0" not in text and text.count("trnqsmod = 1") == 2
    assert "acnqsmod = 0" in text
    assert "pfet" not in text
    with pytest.raises(ngspice.RunError):
        nqs.nqs_models(MODELS, devices=("nfet_01v8_lvt",))


def test_pulse_path_devices_only_are_switched():
    print("pulse-path transistors take the NQS copy", flush=True)
    text, switched = nqs.pulse_path_netlist(NETLIST)
    assert switched == 3
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "sky130_fd_pr__nfet_01v8_lvt_nqs" in lines["X0"]
    assert "sky130_fd_pr__nfet_01v8_lvt_nqs" in lines["X2"] and "l=0.35" in lines["X2"]
    assert "sky130_fd_pr__nfet_01v8_nqs" in lines["X3"]
    assert "_nqs" not in lines["X1"] and "_nqs" not in lines["X4"]


def test_models_path_needs_exactly_one_include():
    print("the kit's transistor models from the header", flush=True)
    assert nqs.models_path('.include "/kit/models_fet.spice"\n') == Path("/kit/models_fet.spice")
    with pytest.raises(ngspice.RunError):
        nqs.models_path(".include /kit/models_bjt.spice\n")


def test_held_step_is_the_one_furthest_from_target():
    print("held step furthest from 20 mV", flush=True)
    assert held.furthest({"a": 21.5, "b": 19.0}) == 21.5
    assert held.furthest({"b": 19.0, "a": 21.5}) == 21.5
    assert held.furthest({"a": 20.2, "b": 18.0, "c": 21.9}) == 18.0
    assert held.furthest({"a": 40.0, "b": 20.0}) == 40.0
    with pytest.raises(ngspice.RunError):
        held.furthest({})


def test_trimmed_code_needs_trim_done_on_time():
    print("code read after the controller's trim", flush=True)
    assert held.trimmed_code({"trim_done_time": 42.25e-6, "code": 12.0}, 42.25e-6) == 12
    assert held.trimmed_code({"trim_done_time": 42.27e-6, "code": 0.0}, 42.25e-6) == 0
    with pytest.raises(ngspice.RunError):
        held.trimmed_code({"code": 12.0}, 42.25e-6)
    with pytest.raises(ngspice.RunError):
        held.trimmed_code({"trim_done_time": 84.5e-6, "code": 12.0}, 42.25e-6)
    with pytest.raises(ngspice.RunError):
        held.trimmed_code({"trim_done_time": 42.25e-6, "code": 12.5}, 42.25e-6)
    with pytest.raises(ngspice.RunError):
        held.trimmed_code({"trim_done_time": 42.25e-6, "code": 32.0}, 42.25e-6)


def test_held_conditions_parse_and_name():
    print("temperatures and supplies of the held code", flush=True)
    assert held.condition("0,1.9") == (0.0, 1.9)
    assert held.condition("70,1.7") == (70.0, 1.7)
    assert held.tag(0.0, 1.9) == "0c_1v9" and held.tag(70.0, 1.7) == "70c_1v7"
    for garbled in ("0", "0;1.9", "cold,1.9", "0,1.9,3"):
        with pytest.raises(Exception):
            held.condition(garbled)


def test_decks_carry_the_code_and_the_trim_end():
    print("held-code decks", flush=True)
    text = held.lone_deck(Path("h.spice"), "n.spice", 12)
    assert ".param code=12 lit=100 release=1.005e-06 deselect=1.3e-06 reselect=1" in text
    assert "lone_pixel.spice" in text
    assert "store_before find v(xdut.xquad0.xpixel0_store) at=5.02e-06" in text
    right_after = held.lone_deck(Path("h.spice"), "n.spice", 12, right_after=True)
    assert ".param code=12 lit=100 release=4.705e-06 deselect=5e-06 reselect=5.4e-06" in right_after
    assert "store_before find v(xdut.xquad0.xpixel0_store) at=4.995e-06" in right_after
    assert "store_after find v(xdut.xquad0.xpixel0_store) at=5.69e-06" in right_after
    assert "let step = (store_before - store_after) / 8 * 1000" in text
    late = held.lone_deck(Path("h.spice"), "n.spice", 9, late=35e-6)
    assert ".param code=9 lit=760 release=1.005e-06 deselect=3.005e-06 reselect=3.84e-05" in late
    assert "store_before find v(xdut.xquad0.xpixel0_store) at=3e-06" in late
    assert "store_after find v(xdut.xquad0.xpixel0_store) at=4.0395e-05" in late
    assert "meas tran vwl_late avg v(xdut.vwl) from=3.752e-05 to=3.802e-05" in late
    early = held.lone_deck(Path("h.spice"), "n.spice", 9, late=0.0)
    assert ".param code=9 lit=100 release=3.005e-06 deselect=5.005e-06 reselect=5.4e-06" in early
    assert "meas tran vwl_early avg v(xdut.vwl) from=4.02e-06 to=4.52e-06" in early
    trim = held.trim_deck(Path("h.spice"), "n.spice", Path("c.spice"))
    assert "meas tran trim_done_time when v(trim_done)=0.85 rise=1" in trim
    assert trim.count("Btrigger") == 8
