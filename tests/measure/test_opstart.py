import math

import pytest

from common import Bench, bias_state_error
from measure import MeasureError

REF = {"vbg": 1.05, "iref": 0.81}
OP = "xtop.xbias.vbg = 1.0491\nxtop.xbias.iref = 0.8075\nxtop.oap_m = 1.53\n"


def test_known_answer():
    err, node = bias_state_error(OP, ["xtop.xbias"], REF)
    assert node == "xtop.xbias.iref"
    assert err == pytest.approx(0.0025, abs=1e-9)


@pytest.mark.parametrize("order", [("vbg", "iref"), ("iref", "vbg")])
def test_worst_in_both_orders(order):
    ref = {n: REF[n] for n in order}
    off = OP.replace("0.8075", "0.9075")
    err, node = bias_state_error(off, ["xtop.xbias"], ref)
    assert node == "xtop.xbias.iref" and err == pytest.approx(0.0975, abs=1e-9)
    off = OP.replace("1.0491", "0.0491")
    err, node = bias_state_error(off, ["xtop.xbias"], ref)
    assert node == "xtop.xbias.vbg" and err == pytest.approx(1.0009, abs=1e-9)


def test_bandgap_off_is_far():
    err, _ = bias_state_error(OP.replace("1.0491", "1.2e-05"), ["xtop.xbias"], REF)
    assert err > 1.0


def test_missing_node_is_infinitely_far():
    err, node = bias_state_error("xtop.xbias.vbg = 1.05\n", ["xtop.xbias"], REF)
    assert math.isinf(err) and node == "xtop.xbias.iref"


def test_every_path_checked():
    two = OP + "xrep.vbg = 1.05\n"
    err, node = bias_state_error(two, ["xtop.xbias", "xrep"], REF)
    assert math.isinf(err) and node == "xrep.iref"


@pytest.mark.parametrize("text", ["", "xtop.xbias.vbg = nan\nxtop.xbias.iref = 0.81\n", "garbled\n"])
def test_empty_or_garbled_op_fails_the_check(text):
    err, _ = bias_state_error(text, ["xtop.xbias"], REF)
    assert err > 0.05


def test_no_bias_instance_raises():
    with pytest.raises(MeasureError):
        bias_state_error(OP, [], REF)
    with pytest.raises(MeasureError):
        bias_state_error(OP, ["xtop.xbias"], {})


def test_bias_paths():
    body = "Xtop a b c\n+ d chetrack_analog\nXbias vcc vddl vss en i1 bias\nXdac a b dac\n"
    assert Bench.bias_paths(body) == ["xtop.xbias", "xbias"]


def test_fallback_switched_off_first_in_control():
    from common import no_fallback
    deck = "R1 a 0 1k\n.tran 1p 1n\n.control\nrun\n.endc\n"
    out = no_fallback(deck)
    assert ".control\noptran 1 1 1 0 10u 0\nrun" in out


def test_fallback_off_keeps_noopiter():
    from common import no_fallback
    deck = ".option noopiter\nR1 a 0 1k\n.control\nop\n.endc\n"
    assert "optran 0 1 1 0 10u 0" in no_fallback(deck)


def test_fallback_off_needs_a_control_block():
    from common import no_fallback
    with pytest.raises(MeasureError, match="no .control"):
        no_fallback("R1 a 0 1k\n.op\n")
