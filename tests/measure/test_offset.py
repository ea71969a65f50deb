import numpy as np
import pytest

from edges import clean_rising
from measure import MeasureError, free_offset, spectrum_spur

F0, FREF, N = 3.2e9, 100e6, 32


def clock(alpha, stop=40e-9, step=12.5e-12):
    t = np.arange(0, stop, step)
    return t, np.tanh(3 * np.sin(2 * np.pi * F0 * (1 + alpha) * t + 0.4))


@pytest.mark.parametrize("alpha", [6e-4, -6e-4, 3e-4, 6e-3])
def test_offset_of_a_clock_at_a_known_frequency(alpha):
    # linear interpolation of crossings between 12.5 ps samples errs by up to about 0.5 ps an
    # edge, and the error walks with the offset: 20 ppm over this window
    t, v = clock(alpha)
    found = free_offset(clean_rising(t, v), 5e-9, 35e-9, F0)
    assert found == pytest.approx(alpha, abs=2e-5)


def test_offset_reads_zero_on_the_carrier():
    t, v = clock(0.0)
    assert abs(free_offset(clean_rising(t, v), 5e-9, 35e-9, F0)) < 5e-6


def test_offset_and_spur_agree_on_a_locked_sawtooth():
    # the ring runs free at f0 (1 + alpha) and each reference edge pulls its phase back, so the
    # phase is a sawtooth of 2 pi N alpha; the free stretch after the last pull reads alpha
    alpha = 6e-4
    t = np.arange(0, 60e-9, 12.5e-12)
    locked = t < 40e-9
    ramp = np.where(locked, 2 * np.pi * N * alpha * (np.mod(t, 1 / FREF) * FREF - 0.5),
                    2 * np.pi * F0 * alpha * (t - 40e-9) + np.pi * N * alpha)
    v = np.sin(2 * np.pi * F0 * t + ramp)
    assert spectrum_spur(t, v, 20e-9, 30e-9, F0, FREF) == pytest.approx(-34.0, abs=0.5)
    assert free_offset(clean_rising(t, v), 41e-9, 59e-9, F0) == pytest.approx(alpha, abs=2e-5)


def test_too_few_edges_raise():
    t, v = clock(0.0)
    with pytest.raises(MeasureError, match="at least 8"):
        free_offset(clean_rising(t, v), 5e-9, 6e-9, F0)


def test_a_missing_edge_raises():
    t, v = clock(0.0)
    rising = clean_rising(t, v)
    with pytest.raises(MeasureError, match="missing"):
        free_offset(np.delete(rising, 40), 5e-9, 35e-9, F0)


def test_garbled_edges_raise():
    t, v = clock(0.0)
    rising = clean_rising(t, v)
    with pytest.raises(MeasureError, match="non-finite"):
        free_offset(np.where(np.arange(len(rising)) == 30, np.nan, rising), 5e-9, 35e-9, F0)
    with pytest.raises(MeasureError, match="increasing"):
        free_offset(np.r_[rising[:20], rising[15:]], 5e-9, 35e-9, F0)
    with pytest.raises(MeasureError, match="empty"):
        free_offset([], 5e-9, 35e-9, F0)
