import os

import pytest

from measure import MeasureError, dac_currents, measures


def text(cases, name):
    with open(os.path.join(cases, name)) as handle:
        return handle.read()


@pytest.mark.parametrize("name", ["dac_good.log", "meas_failed.log"])
def test_measures_drop_the_failed(cases, name):
    found = measures(text(cases, name))
    assert found["tgood"] == 1.957641e-10
    assert found["vpk"] == 9.858013e-01
    assert "tnever" not in found and "tlate" not in found
    assert "at" not in found


def test_measures_drop_a_value_reported_failed_later():
    found = measures("width = 1.5e-10\nError: measure  width  when(WHEN) : out of interval\nswing = 0.31\n")
    assert found == {"swing": 0.31}


def test_measures_garbled_number_raises(cases):
    with pytest.raises(MeasureError, match="vpk"):
        measures(text(cases, "meas_garbled.log"))


def test_dac_currents_good_log(cases):
    rows = dac_currents(text(cases, "dac_good.log"), 3)
    assert len(rows) == 3
    for k, row in enumerate(rows):
        expected = [(1 + 0.25 * k) / r for r in (10e3, 20e3, 30e3, 40e3)]
        assert row == pytest.approx(expected, rel=1e-9)


def test_dac_currents_missing_block(cases):
    with pytest.raises(MeasureError, match="3 of 4 operating points"):
        dac_currents(text(cases, "dac_good.log"), 4)


def test_dac_currents_truncated_log(cases):
    with pytest.raises(MeasureError, match="2 of 3 operating points"):
        dac_currents(text(cases, "dac_truncated.log"), 3)
    with pytest.raises(MeasureError, match="code index 1 has no i\\(vsr\\)"):
        dac_currents(text(cases, "dac_truncated.log"), 2)


def test_dac_currents_out_of_order(cases):
    with pytest.raises(MeasureError, match="block 1 is labelled kidx 2"):
        dac_currents(text(cases, "dac_out_of_order.log"), 3)


def test_dac_currents_missing_current(cases):
    with pytest.raises(MeasureError, match="code index 0 has no i\\(vlr\\)"):
        dac_currents(text(cases, "dac_missing_current.log"), 3)


def test_dac_currents_garbled_number(cases):
    with pytest.raises(MeasureError, match="code index 1 gives i\\(vsr\\) = '4.1666666.66667e-05'"):
        dac_currents(text(cases, "dac_garbled.log"), 3)
