import math

import numpy as np
import pytest

from measure import MeasureError, fine_gain

SPLITS = np.linspace(0.28, 0.62, 9)
LSB = 0.068 / 4096


def test_exponential_gives_its_slope():
    f = 9e9 * np.exp(-2.5 * SPLITS)
    assert fine_gain(SPLITS, f, 3.2e9, LSB) == pytest.approx(2.5 * LSB * 1e6, rel=1e-6)


@pytest.mark.parametrize("target", [3.2e9, 2.9e9])
def test_curved_law_is_read_at_the_target_not_at_a_grid_point(target):
    # ln f = ln f0 - a x - c x^2: the slope a + 2 c x at the target's split, which lies between
    # grid points, where the nearest grid point's slope is a few per cent off
    a, c = 1.0, 2.0
    f = 9e9 * np.exp(-a * SPLITS - c * SPLITS**2)
    x = (-a + math.sqrt(a * a + 4 * c * math.log(9e9 / target))) / (2 * c)
    assert fine_gain(SPLITS, f, target, LSB) == pytest.approx((a + 2 * c * x) * LSB * 1e6, rel=5e-3)


def test_rising_law_gives_a_positive_gain():
    f = 1.5e9 * np.exp(2.5 * SPLITS)
    assert fine_gain(SPLITS, f, 3.2e9, LSB) == pytest.approx(2.5 * LSB * 1e6, rel=1e-6)


def test_garbled_input_raises():
    f = 9e9 * np.exp(-2.5 * SPLITS)
    with pytest.raises(MeasureError, match="non-finite"):
        fine_gain(SPLITS, np.where(SPLITS > 0.5, np.nan, f), 3.2e9, LSB)
    with pytest.raises(MeasureError, match="not positive"):
        fine_gain(SPLITS, f, 3.2e9, 0.0)
    with pytest.raises(MeasureError, match="outside"):
        fine_gain(SPLITS, f, 9e9, LSB)
    with pytest.raises(MeasureError, match="empty"):
        fine_gain([], [], 3.2e9, LSB)
