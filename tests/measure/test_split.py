import math

import numpy as np
import pytest

from measure import MeasureError, pchip, split_for

SPLITS = np.linspace(0.1, 0.9, 9)


@pytest.mark.parametrize("target", [3.2e9, 2.5e9, 2.0e9])
def test_exponential_recovers_the_split(target):
    f = 4.5e9 * np.exp(-1.6 * SPLITS)
    assert split_for(SPLITS, f, target) == pytest.approx(math.log(4.5e9 / target) / 1.6, abs=1e-4)


@pytest.mark.parametrize("target", [3.2e9, 2.1e9, 1.6e9])
def test_curved_frequency_recovers_the_split(target):
    f = 4.5e9 * np.exp(-1.6 * SPLITS - 0.8 * SPLITS**2)
    exact = (-1.6 + math.sqrt(1.6**2 + 3.2 * math.log(4.5e9 / target))) / 1.6
    assert split_for(SPLITS, f, target) == pytest.approx(exact, abs=1e-4)


def test_rising_frequency_and_any_order():
    f = 1.8e9 * np.exp(1.2 * SPLITS)
    order = np.random.default_rng(3).permutation(len(SPLITS))
    expected = math.log(3.2e9 / 1.8e9) / 1.2
    assert split_for(SPLITS[order], f[order], 3.2e9) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("target", [5.0e9, 1.0e9])
def test_target_outside_the_samples_raises(target):
    with pytest.raises(MeasureError, match="outside"):
        split_for(SPLITS, 4.5e9 * np.exp(-1.6 * SPLITS), target)


def test_non_monotonic_frequency_raises():
    f = 4.5e9 * np.exp(-1.6 * SPLITS)
    f[4] = f[2]
    with pytest.raises(MeasureError, match="not monotonic"):
        split_for(SPLITS, f, 3.2e9)


def test_non_finite_frequency_raises():
    f = 4.5e9 * np.exp(-1.6 * SPLITS)
    f[6] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        split_for(SPLITS, f, 3.2e9)


def test_pchip_passes_the_points_and_keeps_monotone():
    x = np.array([0.0, 0.1, 0.5, 0.6, 1.0])
    y = np.array([0.0, 0.05, 0.9, 0.95, 1.0])
    assert np.allclose(pchip(x, y, x), y)
    between = pchip(x, y, np.linspace(0, 1, 401))
    assert np.all(np.diff(between) >= 0)


def test_pchip_reproduces_a_line():
    x = np.array([0.0, 0.3, 0.4, 1.0])
    assert pchip(x, 2 * x - 1, 0.7) == pytest.approx(0.4)


def test_pchip_needs_increasing_x():
    with pytest.raises(MeasureError, match="strictly increasing"):
        pchip([0.0, 0.2, 0.2, 0.5], [1.0, 2.0, 3.0, 4.0], 0.3)
