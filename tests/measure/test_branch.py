import numpy as np
import pytest

from measure import MeasureError, stable_branch


def phases(count):
    return np.arange(count) * 2 * np.pi / count


@pytest.mark.parametrize("beta", [0.5, 1.0, 1.5, 1.9])
@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5, 0.8])
def test_sine_slope_and_extremes(beta, offset):
    theta = phases(16)
    g = -beta * np.sin(theta - (5 + offset) * 2 * np.pi / 16)
    slope, lowest, highest = stable_branch(theta, g)
    assert slope == pytest.approx(beta, rel=0.01)
    assert (lowest, highest) == (g.min(), g.max())


def test_sine_shifted_by_a_half_period_is_found():
    theta = phases(16)
    slope, lowest, highest = stable_branch(theta, 0.8 * np.sin(theta - 0.3))
    assert slope == pytest.approx(0.8, rel=0.01)
    assert lowest < 0 < highest


def piecewise(turn, steep):
    """Slope -1 about a zero at index 20.5 of 64, ending `turn` samples to one side by turning
    upward and `steep` samples to the other at a slope of -3 (period doubling)."""
    step = 2 * np.pi / 64
    knots = [(20.5 - turn, turn * step), (20.5 + steep, -steep * step),
             (23.5 + steep, -(steep + 9) * step), (52.5, 0.0), (84.5 - turn, turn * step)]
    at, value = zip(*knots)
    index = np.arange(64)
    return phases(64), np.interp(np.where(index < at[0], index + 64, index), at, value)


def test_branch_ends_where_the_slope_leaves_on_each_side():
    step = 2 * np.pi / 64
    slope, lowest, highest = stable_branch(*piecewise(10.5, 6.5))
    assert slope == pytest.approx(1.0, rel=1e-6)
    assert lowest == pytest.approx(-6.5 * step)
    assert highest == pytest.approx(10.5 * step)


def test_branch_ends_mirrored():
    step = 2 * np.pi / 64
    theta, g = piecewise(10.5, 6.5)
    mirrored = -g[(41 - np.arange(64)) % 64]
    slope, lowest, highest = stable_branch(theta, mirrored)
    assert slope == pytest.approx(1.0, rel=1e-6)
    assert lowest == pytest.approx(-10.5 * step)
    assert highest == pytest.approx(6.5 * step)


def test_no_zero_raises():
    with pytest.raises(MeasureError, match="no falling zero"):
        stable_branch(phases(16), np.full(16, 0.4))


def test_zero_past_period_doubling_raises():
    theta = phases(16)
    with pytest.raises(MeasureError, match="no stable zero"):
        stable_branch(theta, -2.5 * np.sin(theta - 1.0))


def test_non_finite_raises():
    theta = phases(16)
    g = -np.sin(theta - 1.0)
    g[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        stable_branch(theta, g)


def test_uneven_phases_raise():
    theta = phases(16)
    theta[4] += 0.05
    with pytest.raises(MeasureError, match="equal steps"):
        stable_branch(theta, -np.sin(theta - 1.0))
