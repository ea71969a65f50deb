import math

import numpy as np
import pytest

from edges import lock_settling, settling
from measure import MeasureError

PERIOD = 1 / 3.2e9
REFERENCE = 1e-8
FINAL = 100e-12


def exponential(ratio, count=58):
    return FINAL + PERIOD / 4 * ratio ** np.arange(count)


def test_exponential_settles_at_known_index():
    ratio = 0.7
    expected = math.ceil(math.log(2e-12 / (PERIOD / 4)) / math.log(ratio))
    result = lock_settling(exponential(ratio))
    assert expected == 11
    assert (result.settle, result.hold, result.steady) == (11, 47, True)
    assert result.final == pytest.approx(FINAL, abs=1e-16)
    assert abs(result.trend_ps) < 1e-3


def test_band_sets_the_index():
    assert lock_settling(exponential(0.7), band=1e-12).settle == 13
    assert lock_settling(exponential(0.7), band=4e-12).settle == 9


def test_settling_keeps_its_old_form():
    assert settling(exponential(0.7)) == pytest.approx((FINAL, 11, 47))


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_of_5_ppm_is_no_lock(sign):
    phases = FINAL + sign * 5e-6 * REFERENCE * np.arange(58)
    result = lock_settling(phases)
    assert not result.steady
    assert (result.settle, result.hold) == (58, 0)
    assert result.trend_ps == pytest.approx(sign * 1.0, rel=1e-6)


def test_slow_drift_under_the_bound_holds():
    phases = FINAL + 2e-6 * REFERENCE * np.arange(58)
    result = lock_settling(phases)
    assert result.steady and result.trend_ps == pytest.approx(0.4, rel=1e-6)
    assert not lock_settling(phases, trend_bound=0.3e-12).steady


def test_alternation_inside_the_band_holds():
    phases = exponential(0.7)
    phases[20:] += 1.9e-12 * (-1.0) ** np.arange(38)
    result = lock_settling(phases)
    assert (result.settle, result.hold, result.steady) == (11, 47, True)
    assert abs(result.trend_ps) < 0.01


def test_alternation_outside_the_band_fails():
    phases = exponential(0.7)
    phases[20:] += 2.1e-12 * (-1.0) ** np.arange(38)
    assert lock_settling(phases).hold == 0


def test_kick_at_the_end_fails():
    phases = exponential(0.7)
    phases[-3:] += 15e-12
    result = lock_settling(phases)
    assert result.hold < 20


@pytest.mark.parametrize("where", [0, 30, 57])
def test_nan_anywhere_raises(where):
    phases = exponential(0.7)
    phases[where] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        lock_settling(phases)


@pytest.mark.parametrize("count", [0, 5, 20])
def test_short_input_raises(count):
    with pytest.raises(MeasureError, match="at least 21"):
        lock_settling(exponential(0.7, count))


def test_window_plus_one_is_enough():
    phases = np.full(21, FINAL)
    phases[0] += 5e-12
    assert lock_settling(phases)[1:3] == (1, 20)


def test_transient_inside_the_window_is_no_lock():
    result = lock_settling(exponential(0.3, 21))
    assert (result.settle, result.hold, result.steady) == (21, 0, False)


def test_geometric_final_known_limit():
    from edges import geometric_final
    # 100 ps from 40 ps, each move 0.5 of the one before
    seq = [40e-12, 70e-12, 85e-12]
    assert geometric_final(seq) == pytest.approx(100e-12, abs=1e-15)
    down = [160e-12, 130e-12, 115e-12]
    assert geometric_final(down) == pytest.approx(100e-12, abs=1e-15)


def test_geometric_final_slow_ratio():
    from edges import geometric_final
    seq = [0.0, 10e-12, 16.6e-12]        # ratio 0.66
    assert geometric_final(seq) == pytest.approx(16.6e-12 + 6.6e-12 * 0.66 / 0.34, rel=1e-9)


def test_geometric_final_no_convergence_keeps_last():
    from edges import geometric_final
    assert geometric_final([0.0, 10e-12, 5e-12]) == pytest.approx(5e-12)
    assert geometric_final([0.0, 10e-12, 19.5e-12]) == pytest.approx(19.5e-12)


def test_geometric_final_garbled():
    from edges import geometric_final
    with pytest.raises(MeasureError):
        geometric_final([1e-12, 2e-12])
    with pytest.raises(MeasureError):
        geometric_final([1e-12, float("nan"), 2e-12])
