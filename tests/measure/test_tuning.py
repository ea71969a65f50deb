import math

import numpy as np
import pytest

from measure import MeasureError, band_overlap, drift_pushing, fine_steps, map_error_lsb, stored_offset, worse_ends

WORDS = 64


def table(band_step=0.05, fine_span=0.06, bands=16, f0=2.0e9):
    """f[band, word] = f0 exp(band_step band + fine_span word / (WORDS - 1)): adjacent bands
    overlap by exp(fine_span - band_step) - 1."""
    b, w = np.arange(bands)[:, None], np.arange(WORDS)[None, :]
    return f0 * np.exp(band_step * b + fine_span * w / (WORDS - 1))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_ends_takes_the_higher_low_and_the_lower_high(order):
    low, high = np.array([1.70e9, 1.95e9]), np.array([3.90e9, 3.30e9])
    fmin, fmax = worse_ends(low[list(order)], high[list(order)])
    assert fmin == 1.95e9 and fmax == 3.30e9


def test_worse_ends_one_ring():
    assert worse_ends([1.8e9], [4.1e9]) == (1.8e9, 4.1e9)


@pytest.mark.parametrize("low, high, message", [
    ([1.8e9, np.nan], [4e9, 4e9], "non-finite"),
    ([1.8e9, 1.9e9], [4e9], "one low and one high"),
    ([], [], "empty"),
    ([4.2e9, 1.9e9], [4e9, 4.1e9], "not above the lowest"),
    ([-1.8e9, 1.9e9], [4e9, 4.1e9], "positive"),
])
def test_worse_ends_garbled(low, high, message):
    with pytest.raises(MeasureError, match=message):
        worse_ends(low, high)


def test_band_overlap_known_answer():
    assert band_overlap(table()) == pytest.approx(math.exp(0.01) - 1, rel=1e-9)


@pytest.mark.parametrize("pair", [0, 7, 14])
def test_band_overlap_finds_the_smallest_pair(pair):
    f = table()
    f[pair + 1:] *= math.exp(0.004)           # the bands above the pair moved up: a smaller overlap
    assert band_overlap(f) == pytest.approx(math.exp(0.006) - 1, rel=1e-9)


def test_band_overlap_gap_is_negative():
    assert band_overlap(table(band_step=0.08)) == pytest.approx(math.exp(-0.02) - 1, rel=1e-9)


@pytest.mark.parametrize("garble, message", [
    (lambda f: f[:, ::-1], "highest word does not run above"),
    (lambda f: f[::-1, :], "highest band does not run above"),
    (lambda f: f[0], "table f\\[band, word\\]"),
    (lambda f: np.where(np.arange(WORDS) == 5, np.nan, f), "non-finite"),
    (lambda f: -f, "highest word does not run above|positive"),
])
def test_band_overlap_garbled(garble, message):
    with pytest.raises(MeasureError, match=message):
        band_overlap(garble(table()))


def test_fine_steps_known_answer():
    step = 0.06 / (WORDS - 1)
    lsb, least, span = fine_steps(table())
    assert lsb == pytest.approx(math.exp(step) - 1, rel=1e-9)
    assert least == pytest.approx(math.exp(step) - 1, rel=1e-9)
    assert span == pytest.approx(math.exp(0.06) - 1, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_fine_steps_over_both_rings(order):
    plain, odd = table(), table(fine_span=0.05)
    # one step of the second ring goes back by 1e-4 and another jumps by 3e-3
    odd[9, 20:] *= (1 - 1e-4) / math.exp(0.05 / (WORDS - 1))
    odd[3, 40:] *= 1 + 3e-3
    tables = (plain, odd) if order == 0 else (odd, plain)
    lsb, least, span = fine_steps(*tables)
    assert least == pytest.approx(-1e-4, rel=1e-6)
    assert lsb == pytest.approx((1 + 3e-3) * math.exp(0.05 / (WORDS - 1)) - 1, rel=1e-9)
    assert span == pytest.approx(math.exp(0.05) * (1 - 1e-4) / math.exp(0.05 / (WORDS - 1)) - 1, rel=1e-6)


def test_fine_steps_garbled():
    with pytest.raises(MeasureError, match="no table"):
        fine_steps()
    with pytest.raises(MeasureError, match="non-finite"):
        fine_steps(table(), np.full((16, WORDS), np.inf))


F0 = 3.2e9


@pytest.mark.parametrize("other", [+25.0, -25.0])
def test_drift_known_answer_either_side(other):
    # -100 ppm/C: warmer is slower, cooler is faster
    f_other = F0 * (1 - 100e-6 * other)
    drift, push = drift_pushing(F0, F0 * (1 + 2e-4), F0 * (1 - 2e-4), f_other, 27.0, 27.0 + other, 0.05)
    assert drift == pytest.approx(-100.0, rel=1e-9)
    assert push == pytest.approx(4.0, rel=1e-9)


def test_pushing_sign_follows_the_supply():
    _, push = drift_pushing(F0, F0 * (1 - 2e-4), F0 * (1 + 2e-4), F0, 27.0, 52.0, 0.05)
    assert push == pytest.approx(-4.0, rel=1e-9)
    _, push = drift_pushing(F0, F0 * (1 + 2e-4), F0 * (1 - 2e-4), F0, 27.0, 52.0, 0.025)
    assert push == pytest.approx(8.0, rel=1e-9)


@pytest.mark.parametrize("args, message", [
    ((F0, F0, F0, F0, 27.0, 27.0, 0.05), "both runs at 27"),
    ((F0, F0, F0, F0, 27.0, 52.0, 0.0), "not positive"),
    ((F0, F0, np.nan, F0, 27.0, 52.0, 0.05), "non-finite"),
    ((F0, F0, 0.0, F0, 27.0, 52.0, 0.05), "positive"),
])
def test_drift_pushing_garbled(args, message):
    with pytest.raises(MeasureError, match=message):
        drift_pushing(*args)


ROW = 3.0e9 * np.exp(2e-5 * np.arange(4096))


@pytest.mark.parametrize("word, lsb", [(0, 2.5), (4095, -1.25), (2048, 0.0), (1234, -7.0)])
def test_map_error_known_answer(word, lsb):
    assert map_error_lsb(ROW[word] * math.exp(lsb * 2e-5), ROW, word) == pytest.approx(lsb, abs=1e-6)


def test_map_error_is_in_steps_of_a_falling_band_too():
    assert map_error_lsb(ROW[10] * math.exp(3 * 2e-5), ROW[::-1], 4085) == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("f_run, row, word, message", [
    (3e9, ROW, 4096, "not one of"),
    (3e9, ROW, 2.0, "not one of"),
    (np.nan, ROW, 5, "non-finite"),
    (3e9, np.full(4096, 3e9), 5, "does not move"),
    (3e9, ROW[:1], 0, "two or more"),
    (-3e9, ROW, 5, "positive"),
])
def test_map_error_garbled(f_run, row, word, message):
    with pytest.raises(MeasureError, match=message):
        map_error_lsb(f_run, row, word)


def test_stored_offset_known_answer():
    f_main = table()
    f_replica = f_main * math.exp(0.06 * 10 / (WORDS - 1))     # the replica ten words faster
    target = float(f_main[8, 30])
    band, offset = stored_offset(f_main, f_replica, target)
    assert band == 8
    assert offset == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("words", [10, -10])
def test_stored_offset_sign_follows_the_faster_ring(words):
    f_main = table()
    f_replica = f_main * math.exp(0.06 * words / (WORDS - 1))
    _, offset = stored_offset(f_main, f_replica, float(f_main[8, 30]))
    assert offset == pytest.approx(words, abs=0.05)
    _, swapped = stored_offset(f_replica, f_main, float(f_main[8, 30]))
    assert swapped == pytest.approx(-words, abs=0.05)


def test_stored_offset_out_of_range():
    with pytest.raises(MeasureError, match="no band holds"):
        stored_offset(table(), table(), 1e9)


def test_stored_offset_garbled():
    with pytest.raises(MeasureError, match="differ in shape"):
        stored_offset(table(), table(bands=8), 2.5e9)
    with pytest.raises(MeasureError, match="non-finite"):
        bad = table()
        bad[3, 3] = np.nan
        stored_offset(bad, table(), 2.5e9)
