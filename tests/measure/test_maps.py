import numpy as np
import pytest

import maps
from measure import MeasureError

TOTAL = 200e-6
# x = X0 - BAND_STEP band - WORD_STEP word: each ring's split falls with band and word
RINGS = {"m": (0.62, 0.02, 0.03 / 4095), "r": (0.60, 0.019, 0.028 / 4095)}
IB = {"vbm": 25e-6, "vbr": 24e-6, "vbx": 30e-6, "vbp": 40e-6, "vbo": 50e-6}


def split(ring, band, word):
    x0, band_step, word_step = RINGS[ring]
    return x0 - band_step * band - word_step * word


def log(ops, shift=None, ib=IB):
    """A DAC map's log: the bias currents, then one block a code of ops with each ring's isig
    and ilat at TOTAL, shift(op, ring) amperes moved from isig to ilat off the linear law."""
    lines = ["No. of Data Rows : 1"] + [f"i({name}) = {-value:.12e}" for name, value in ib.items()]
    for k, op in enumerate(ops):
        lines.append(f"kidx {k}")
        for ring in "mr":
            lat = TOTAL * split(ring, *op) + (shift(op, ring) if shift else 0.0)
            lines += [f"i(vs{ring}) = {-(TOTAL - lat):.12e}", f"i(vl{ring}) = {-lat:.12e}"]
    return "\n".join(lines) + "\n"


def test_dac_map_known_answer():
    dmap = maps.DacMap.from_log(log(maps.dac_ops()))
    bands, words = np.arange(16)[:, None], np.arange(4096)[None, :]
    for ring in "mr":
        assert dmap.x[ring] == pytest.approx(split(ring, bands, words), abs=1e-12)
    assert dmap.lsb == pytest.approx(0.03 / 4095, rel=1e-9)
    assert dmap.itot == pytest.approx(TOTAL, rel=1e-9)
    assert dmap.dc_err_lsb == pytest.approx(0.0, abs=1e-6)
    assert dmap.ib == pytest.approx(IB, rel=1e-9)
    assert dmap.span() == pytest.approx((split("r", 15, 4095), split("m", 0, 0)), abs=1e-12)


@pytest.mark.parametrize("op, ring", [((8, 2047), "m"), ((0, 2047), "r"), ((12, 3333), "m")])
def test_dac_map_direct_check_in_lsb(op, ring):
    # a code whose own operating point sits two of its ring's LSB off the superposition
    _, _, word_step = RINGS[ring]
    dmap = maps.DacMap.from_log(log(maps.dac_ops(), lambda o, r: 2 * word_step * TOTAL * (o == op and r == ring)))
    assert dmap.dc_err_lsb == pytest.approx(2.0, rel=1e-6)


def test_dac_map_uses_each_bit_and_level_once():
    # bit 3 of the main's word steers 1 LSB less to ilat than the law, at every code that sets it
    step = TOTAL * RINGS["m"][2]
    dmap = maps.DacMap.from_log(log(maps.dac_ops(), lambda o, r: step * (r == "m" and o[1] >> 3 & 1)))
    x, law = dmap.x["m"], split("m", np.arange(16)[:, None], np.arange(4096)[None, :])
    bit3 = np.arange(4096) >> 3 & 1
    assert x - law == pytest.approx(np.broadcast_to(RINGS["m"][2] * bit3, x.shape), abs=1e-12)
    assert dmap.dc_err_lsb == pytest.approx(0.0, abs=1e-6)
    assert dmap.x["r"] == pytest.approx(split("r", np.arange(16)[:, None], np.arange(4096)[None, :]), abs=1e-12)


def test_dac_map_scales_the_word_band_by_band():
    # the word's current excursion 1% larger a band above 8 and smaller below
    def shift(op, ring):
        _, _, word_step = RINGS[ring]
        return -0.01 * (op[0] - 8) * word_step * op[1] * TOTAL
    dmap = maps.DacMap.from_log(log(maps.dac_ops(), shift))
    bands, words = np.arange(16)[:, None], np.arange(4096)[None, :]
    for ring in "mr":
        _, _, word_step = RINGS[ring]
        expected = split(ring, bands, words) - 0.01 * (bands - 8) * word_step * words
        assert dmap.x[ring] == pytest.approx(expected, abs=1e-12)
    assert dmap.dc_err_lsb == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace("i(vbx) = ", "i(vbq) = "), "i\\(vbx\\) was not printed"),
    (lambda t: t.replace("i(vbp) = -4.0", "i(vbp) = -4.0.0"), "i\\(vbp\\) = '-4.0.0"),
    (lambda t: t[:t.index("kidx 30")], "30 of 56 operating points"),
    (lambda t: t.replace("kidx 12\ni(vsm)", "kidx 12\ni(vxm)"), "code index 12 has no i\\(vsm\\)"),
])
def test_dac_map_garbled(garble, message):
    with pytest.raises(MeasureError, match=message):
        maps.DacMap.from_log(garble(log(maps.dac_ops())))


def test_dac_map_dead_word_fails():
    ops = maps.dac_ops()
    text = log([(8, 0) if op[0] == 8 else op for op in ops])
    with pytest.raises(MeasureError, match="fine word does not move"):
        maps.DacMap.from_log(text)


def test_band_map_known_answer():
    bmap = maps.BandMap.from_log(log(maps.BandMap.OPS))
    bands, words = np.arange(16)[:, None], np.arange(4096)[None, :]
    assert bmap.x["m"] == pytest.approx(split("m", bands, words), abs=1e-12)
    assert bmap.lsb == pytest.approx(0.03 / 4095, rel=1e-9)
    assert bmap.itot == pytest.approx(TOTAL, rel=1e-9)
    assert bmap.span() == pytest.approx((split("m", 15, 4095), split("m", 0, 0)), abs=1e-12)


def test_band_map_garbled():
    with pytest.raises(MeasureError, match="3 of 4 operating points"):
        maps.BandMap.from_log(log(maps.BandMap.OPS[:3]))
    text = log(maps.BandMap.OPS).replace("kidx 2\ni(vsm) = -", "kidx 2\ni(vsm) = ")
    text = text.replace(f"kidx 2\ni(vsm) = {TOTAL * (1 - split('m', 8, 0)):.12e}", "kidx 2\ni(vsm) = 0")
    with pytest.raises(MeasureError, match="not positive"):
        maps.BandMap.from_log(text)


@pytest.mark.parametrize("cls", [maps.DacMap, maps.BandMap])
@pytest.mark.parametrize("target, code", [
    ((5, 2048), (5, 2048)),
    # also band 4's word 2830: the band whose word lies nearer mid-scale wins
    ((5, 100), (4, 2830)),
    ((4, 2830), (4, 2830)),
    ((0, 0), (0, 0)),
    ((15, 4095), (15, 4095)),
])
def test_code_for_known_answer(cls, target, code):
    dmap = cls.from_log(log(maps.dac_ops() if cls is maps.DacMap else cls.OPS))
    assert dmap.code_for("m", split("m", *target)) == code


@pytest.mark.parametrize("x", [split("m", 0, 0) + 0.001, split("m", 15, 4095) - 0.001])
def test_code_for_outside_the_range_fails(x):
    dmap = maps.BandMap.from_log(log(maps.BandMap.OPS))
    with pytest.raises(MeasureError, match="no code gives the split"):
        dmap.code_for("m", x)


def test_ties_switch_between_the_rails():
    assert maps.tie("men", 1) == "Rh_men men vddl 1k\nRl_men men vss 1T"
    assert maps.tie("sel", 0) == "Rh_sel sel vddl 1T\nRl_sel sel vss 1k"
    assert maps.set_tie("sel", 1) == "alter rh_sel = 1e3\nalter rl_sel = 1e12\n"


def test_bit_sources_refer_each_line_to_the_chip_rails():
    lines = maps.bit_sources([(8, 0), (3, 4095)]).split("\n")
    assert "Bb0 b0_drive vss V = v(vddl,vss)*pwl(v(kidx),-0.4,0,0.4,0,0.6,1,1.4,1)" in lines
    assert "Rb0 b0_drive b0 1k" in lines
    assert "Bb3 b3_drive vss V = v(vddl,vss)*pwl(v(kidx),-0.4,1,0.4,1,0.6,0,1.4,0)" in lines
    assert not [line for line in lines if " 0 V =" in line]

