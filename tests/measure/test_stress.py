import math
import re

import pytest

import stress
from measure import MeasureError

CELLS = """
.subckt driver vcc vss in out
XMP out in vcc vcc sg13_hv_pmos w = 2u l = 0.45u
XMN out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends
.subckt switch vddl vss g d
XM1 d g vss vss sg13_lv_nmos w=1u l=0.13u ; the pulse switch
.ends
.subckt pair vcc vss b e
XQ1 vcc b e vss npn13G2 Nx=1
.ends
.subckt block vcc vddl vss in out g d b e
Xdrv vcc vss in out driver
Xsw vddl vss g d switch
Xpair vcc vss b e pair
.ends
"""
TOP = "Xtop vcc vddl 0 in out g d b e block".split()


def flattened():
    return stress.devices(stress.subcircuits(CELLS), [TOP])


def values(lines, volts):
    """Static node voltages as the meas lines would report them."""
    found = {}
    for k, a, b in re.findall(r"let sd(\d+) = (\S+) - (\S+)", "\n".join(lines)):
        level = [0.0 if node == "0" else volts[node[2:-1]] for node in (a, b)]
        found[f"shi{k}"] = found[f"slo{k}"] = level[0] - level[1]
    return found


def nominal(vcc=2.5):
    return {"vcc": vcc, "vddl": 1.2, "in": 0.0, "out": vcc, "g": 0.6, "d": 0.1,
            "b": vcc - 0.2, "e": vcc - 1.0}


def test_flattening_finds_every_kit_device():
    kinds = {name: (kind, terms) for kind, name, terms in flattened()}
    assert kinds["xtop.xdrv.xmp"] == ("hv", {"d": "out", "g": "in", "s": "vcc", "b": "vcc"})
    assert kinds["xtop.xsw.xm1"] == ("lv", {"d": "d", "g": "g", "s": "0", "b": "0"})
    assert kinds["xtop.xpair.xq1"] == ("npn", {"c": "vcc", "b": "b", "e": "e"})
    assert len(kinds) == 4


def test_hv_limits():
    limits = {(a + b): limit for a, b, limit in stress.pairs("hv", {})}
    assert limits == {"dg": 3.0, "ds": 3.0, "db": 3.0, "gs": 3.0, "gb": 3.0, "sb": 3.0}


def test_nominal_deck_passes():
    lines, table = stress.measures(flattened())
    over, worst = stress.judge(values(lines, nominal()), table)
    assert over == 0
    assert worst[0] == pytest.approx(2.5 - 3.0)


@pytest.mark.parametrize("vcc, over", [(2.6, 0), (3.1, 2)])
def test_hv_device_at_supply(vcc, over):
    lines, table = stress.measures(flattened())
    count, worst = stress.judge(values(lines, nominal(vcc)), table)
    assert count == over
    assert worst[0] == pytest.approx(vcc - 3.0)


def test_device_counts_once():
    lines, table = stress.measures(flattened())
    volts = nominal()
    volts.update(g=1.5, d=1.5)
    count, worst = stress.judge(values(lines, volts), table)
    assert count == 1
    assert worst[0] == pytest.approx(1.5 - 1.32)
    assert worst[1].startswith("xtop.xsw.xm1 ")


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("base, gate, margin, device", [(2.67, 1.4, 0.12, "xtop.xpair.xq1 be"),
                                                         (2.60, 1.5, 0.18, "xtop.xsw.xm1 g")])
def test_worst_margin_in_either_order(reverse, base, gate, margin, device):
    found = flattened()
    lines, table = stress.measures(found[::-1] if reverse else found)
    volts = nominal()
    volts.update(b=base, e=0.95, g=gate)
    count, worst = stress.judge(values(lines, volts), table)
    assert count == 2
    assert worst[0] == pytest.approx(margin)
    assert worst[1].startswith(device)


def test_missing_measure_raises():
    lines, table = stress.measures(flattened())
    got = values(lines, nominal())
    del got["slo3"]
    with pytest.raises(MeasureError, match="found nothing"):
        stress.judge(got, table)


def test_nan_measure_raises():
    lines, table = stress.measures(flattened())
    got = values(lines, nominal())
    got["shi2"] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        stress.judge(got, table)


def test_empty_table_raises():
    with pytest.raises(MeasureError, match="no device"):
        stress.judge({}, [])


def test_unbounded_kit_device_raises():
    cells = CELLS.replace("npn13G2 Nx=1", "npn13G2v Nx=1")
    with pytest.raises(MeasureError, match="npn13g2v"):
        stress.devices(stress.subcircuits(cells), [TOP])


def test_instrument_saves_and_measures_only_top_level_devices():
    body = ("Xt_x a vss tie\n.subckt drv a y vddl vss\nXMn y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends drv\n"
            "Xd1 in1 out1 vddl vss drv\n.control\nrun\n.endc\n")
    deck, table, ndevs = stress.instrument(body, CELLS)
    assert ndevs == 1
    assert {name for name, _, _, _ in table} == {"xd1.xmn"}
    assert ".save v(in1) v(out1) v(vss)\n.control" in deck
    assert "v(y)" not in deck and "v(a)" not in deck
    assert deck.count("meas tran shi") == len({k for _, _, k, _ in table})
