import json
import os

import pytest

from conftest import ROOT
from logic_power import default_liberty, estimate, power, read_liberty
from measure import MeasureError

CELLS = {"inv", "nand2", "dff"}
F, V, A = 1e8, 1.2, 0.1
CLOCK_WIRE, DATA_WIRE = 1e-15, 0.5e-15


@pytest.fixture
def lib_text(cases):
    with open(os.path.join(cases, "logic_tiny.lib")) as handle:
        return handle.read()


@pytest.fixture
def netlist(cases):
    with open(os.path.join(cases, "logic_tiny.json")) as handle:
        return json.load(handle)


def tiny_power(netlist, library, activity=A):
    return power(netlist, library, F, V, activity, clock_wire=CLOCK_WIRE, data_wire=DATA_WIRE, top="tiny_top")


def test_liberty_known_answer(lib_text):
    lib = read_liberty(lib_text, CELLS)
    assert set(lib) == CELLS
    assert lib["inv"]["pins"]["A"]["cap_f"] == pytest.approx(2e-15, rel=1e-9)
    assert lib["nand2"]["pins"]["A"]["cap_f"] == pytest.approx(3e-15, rel=1e-9)
    assert lib["nand2"]["pins"]["B"]["cap_f"] == pytest.approx(4e-15, rel=1e-9)
    assert lib["dff"]["pins"]["CLK"]["cap_f"] == pytest.approx(5e-15, rel=1e-9)
    assert lib["dff"]["pins"]["D"]["cap_f"] == pytest.approx(1e-15, rel=1e-9)
    assert lib["dff"]["pins"]["CLK"]["clock"] and not lib["dff"]["pins"]["D"]["clock"]
    assert lib["dff"]["pins"]["Q"]["direction"] == "output"
    assert lib["dff"]["flip_flop"] and not lib["nand2"]["flip_flop"]
    # the cell's own figure, not a state's leakage_power
    assert lib["dff"]["leakage_w"] == pytest.approx(500e-12, rel=1e-9)
    assert lib["inv"]["leakage_w"] == pytest.approx(100e-12, rel=1e-9)
    # mean rise 0.020 pJ and mean fall 0.010 pJ at the fastest slew
    assert lib["dff"]["clock_energy_j"] == pytest.approx(30e-15, rel=1e-9)
    assert lib["inv"]["clock_energy_j"] == 0


def test_liberty_units_scale(lib_text):
    lib = read_liberty(lib_text.replace("(1,pf)", "(1,ff)").replace('"1pW"', '"1nW"'), CELLS)
    assert lib["inv"]["pins"]["A"]["cap_f"] == pytest.approx(2e-18, rel=1e-9)
    assert lib["inv"]["leakage_w"] == pytest.approx(100e-9, rel=1e-9)
    assert lib["dff"]["clock_energy_j"] == pytest.approx(30e-18, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit (1,pf);", "", "capacitive_load_unit"),
    ("(1,pf)", "(1,pF2)", "capacitive_load_unit"),
    ('leakage_power_unit : "1pW";', "", "leakage_power_unit"),
    ('"1pW"', '"1pJ"', "leakage_power_unit"),
    ('voltage_unit : "1V";', "", "voltage_unit"),
    ("cell_leakage_power : 200;", "", "nand2 has no cell_leakage_power"),
    ("capacitance : 0.003;", "", "nand2/A has no capacitance"),
    ("capacitance : 0.003;", "capacitance : 0.0o3;", "not a number"),
    ("clock : true;", "", "dff has no input pin marked clock"),
    ("cell (inv)", "cell (inv_1)", "no cell inv"),
])
def test_liberty_missing_or_wrong(lib_text, old, new, message):
    assert old in lib_text
    with pytest.raises(MeasureError, match=message):
        read_liberty(lib_text.replace(old, new, 1), CELLS)


def test_liberty_missing_cell(lib_text):
    with pytest.raises(MeasureError, match="no cell xor9"):
        read_liberty(lib_text, CELLS | {"xor9"})


def test_liberty_unused_cell_not_read(lib_text):
    # unused_big's input has no capacitance: it fails only when asked for
    read_liberty(lib_text, CELLS)
    with pytest.raises(MeasureError, match="unused_big/A has no capacitance"):
        read_liberty(lib_text, {"unused_big"})


@pytest.mark.parametrize("garble", [
    lambda t: t[: len(t) // 2],
    lambda t: t.rstrip().rstrip("}"),
    lambda t: t.replace("pin (D) {", "pin (D) {{", 1),
    lambda t: t.replace("direction : input;\n      capacitance : 0.001;", "direction input;", 1),
    lambda t: t.replace("/* clock pin */", "/* clock pin", 1),
    lambda t: t + "}\n",
    lambda t: "",
    lambda t: "garbage " + t,
])
def test_liberty_garbled(lib_text, garble):
    with pytest.raises(MeasureError, match="liberty"):
        read_liberty(garble(lib_text), CELLS)


def test_power_known_answer(lib_text, netlist):
    lib = read_liberty(lib_text, CELLS)
    got = tiny_power(netlist, lib)
    # two clock pins of 5 fF, each with 1 fF of clock wire
    c_clock = 2 * 5e-15 + 2 * CLOCK_WIRE
    # data pins 1 + 1 + 2 + 3 + 4 + 4 fF (the tied pin left out) on five nets of 0.5 fF
    c_data = 15e-15 + 5 * DATA_WIRE
    leakage = (2 * 500 + 100 + 2 * 200) * 1e-12
    expected = F * V ** 2 * (c_clock + A * c_data) + leakage
    assert got["cells"] == 5 and got["flip_flops"] == 2 and got["data_nets"] == 5
    assert got["clock_domains"] == {"clk": 2}
    assert got["c_clock_pins_pf"] == pytest.approx(10e-3, rel=1e-9)
    assert got["c_clock_pf"] == pytest.approx(c_clock * 1e12, rel=1e-9)
    assert got["c_data_pins_pf"] == pytest.approx(15e-3, rel=1e-9)
    assert got["c_data_pf"] == pytest.approx(c_data * 1e12, rel=1e-9)
    assert got["leakage_mw"] == pytest.approx(leakage * 1e3, rel=1e-9)
    assert got["estimate_mw"] == pytest.approx(expected * 1e3, rel=1e-9)
    assert got["estimate_mw"] == pytest.approx(1.9815e-3, rel=1e-9)
    # clock and data activities swapped give another answer
    swapped = F * V ** 2 * (A * c_clock + c_data) + leakage
    assert abs(swapped - expected) > 0.3 * expected
    assert got["clock_internal_mw"] == pytest.approx(F * 2 * 30e-15 * 1e3, rel=1e-9)


def test_power_scales_with_activity_on_data_alone(lib_text, netlist):
    lib = read_liberty(lib_text, CELLS)
    low, high = tiny_power(netlist, lib, 0.1), tiny_power(netlist, lib, 0.3)
    step = F * V ** 2 * 0.2 * (15e-15 + 5 * DATA_WIRE) * 1e3
    assert high["estimate_mw"] - low["estimate_mw"] == pytest.approx(step, rel=1e-9)


def test_power_clock_pin_moved_to_data(lib_text, netlist):
    # ff2 clocked from a data net: its clock pin now counts at full activity on that net
    lib = read_liberty(lib_text, CELLS)
    netlist["modules"]["tiny_top"]["cells"]["ff2"]["connections"]["CLK"] = [7]
    got = tiny_power(netlist, lib)
    assert got["c_clock_pins_pf"] == pytest.approx((5 + 5 + 3 + 4) * 1e-3, rel=1e-9)
    assert got["clock_domains"] == {"clk": 1, "logic": 1}


@pytest.mark.parametrize("cell, key, value, message", [
    ("u1", "type", "inv_9", "u1 is a inv_9"),
    ("u2", "connections", {"A": [7], "C": [3], "Y": [4]}, "pin C"),
    ("u2", "connections", {"A": [7, 8], "B": [3], "Y": [4]}, "2 bits"),
])
def test_power_unknown_cell_or_pin(lib_text, netlist, cell, key, value, message):
    lib = read_liberty(lib_text, CELLS)
    netlist["modules"]["tiny_top"]["cells"][cell][key] = value
    with pytest.raises(MeasureError, match=message):
        tiny_power(netlist, lib)


def test_power_wrong_top(lib_text, netlist):
    lib = read_liberty(lib_text, CELLS)
    with pytest.raises(MeasureError, match="no module chetrack_ctrl"):
        power(netlist, lib, F, V, A)


def test_real_logic(tmp_path, capsys):
    got = estimate(ROOT, default_liberty(), str(tmp_path))
    with capsys.disabled():
        print("\nlogic power estimate of rtl/*.sv at 100 MHz, 1.2 V: "
              + ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in got.items()))
    assert 5000 < got["cells"] < 10000
    assert 700 < got["flip_flops"] < 1100
    assert set(got["clock_domains"]) == {"ref_clk", "div_clk"}
    assert 0.1 < got["estimate_mw"] < 2
    assert got["leakage_mw"] < 0.01 * got["estimate_mw"]
    assert os.path.isfile(tmp_path / "chetrack_ctrl_netlist.json")


def test_power_flip_flop_without_clock(lib_text, netlist):
    lib = read_liberty(lib_text, CELLS)
    del netlist["modules"]["tiny_top"]["cells"]["ff2"]["connections"]["CLK"]
    with pytest.raises(MeasureError, match="ff2 has no clock connection"):
        tiny_power(netlist, lib)
