import numpy as np
import pytest

from edges import output_swing
from measure import MeasureError, time_mean

F = 3.2e9


def clock(amp_p, amp_n, bounce=0.0, n=4000, cycles=12):
    # uneven time points, crowded near the zero crossings as ngspice's are
    u = np.linspace(0, 1, n)
    t = (u + 0.002 * np.sin(2 * np.pi * cycles * 2 * u)) * cycles / F
    phase = 2 * np.pi * F * t
    vss = bounce * np.sin(2 * np.pi * 0.37 * F * t)
    vp = 1.9 + amp_p / 2 * np.sin(phase) + vss
    vn = 1.9 - amp_n / 2 * np.sin(phase) + vss
    return t, vp, vn, vss


def test_known_swing():
    t, vp, vn, vss = clock(0.42, 0.42)
    s = output_swing(t, vp, vn, vss, 0.5 / F, 11.5 / F)
    assert s.single == pytest.approx(0.42, rel=0.01)
    assert s.differential == pytest.approx(0.84, rel=0.01)
    assert s.cycles >= 9


@pytest.mark.parametrize("amps", [(0.42, 0.30), (0.30, 0.42)])
def test_smaller_side_in_both_orders(amps):
    t, vp, vn, vss = clock(*amps)
    s = output_swing(t, vp, vn, vss, 0.5 / F, 11.5 / F)
    assert s.single == pytest.approx(0.30, rel=0.01)
    assert s.differential == pytest.approx(0.72, rel=0.01)


def test_against_the_chips_vss():
    # a ground bounce common to both outputs and vss is no swing
    t, vp, vn, vss = clock(0.42, 0.42, bounce=0.2)
    s = output_swing(t, vp, vn, vss, 0.5 / F, 11.5 / F)
    assert s.single == pytest.approx(0.42, rel=0.01)
    bounced = output_swing(t, vp, vn, np.zeros_like(t), 0.5 / F, 11.5 / F)
    assert abs(bounced.single - 0.42) > 0.05


def test_one_weak_cycle_is_the_figure():
    t, vp, vn, vss = clock(0.42, 0.42)
    weak = (t > 6 / F) & (t < 7 / F)
    vp = np.where(weak, 1.9 + 0.5 * (vp - 1.9), vp)
    s = output_swing(t, vp, vn, vss, 0.5 / F, 11.5 / F)
    assert s.single == pytest.approx(0.21, rel=0.05)


def test_garbled_input_fails():
    t, vp, vn, vss = clock(0.42, 0.42)
    bad = vp.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        output_swing(t, bad, vn, vss, 0.5 / F, 11.5 / F)
    with pytest.raises(MeasureError, match="whole cycles"):
        output_swing(t, vp, vn, vss, 0.5 / F, 1.2 / F)
    with pytest.raises(MeasureError, match="shape"):
        output_swing(t[:-1], vp, vn, vss, 0.5 / F, 11.5 / F)


def test_time_mean_with_crowded_edges():
    # 20 mA for 1 ns at each edge and 10 mA otherwise, points crowded at the edges
    t, i = [], []
    for k in range(10):
        t0 = k * 10e-9
        dense = np.linspace(t0, t0 + 1e-9, 200)
        sparse = np.linspace(t0 + 1e-9 + 1e-15, t0 + 10e-9 - 1e-15, 10)
        t += list(dense) + list(sparse)
        i += [20e-3] * 200 + [10e-3] * 10
    t, i = np.array(t), np.array(i)
    assert np.mean(i) > 15e-3
    assert time_mean(t, i, 0.0, t[-1]) == pytest.approx(11.0e-3, rel=0.02)


def test_time_mean_window_ends_interpolated():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 3.0, 4.0])
    assert time_mean(t, v, 0.5, 3.5) == pytest.approx(2.0)
    assert time_mean(t, 2 * v, 0.5, 3.5) == pytest.approx(4.0)


def test_time_mean_garbled_fails():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="increasing"):
        time_mean(t, np.ones(4), 0.0, 2.0)
    with pytest.raises(MeasureError, match="not inside"):
        time_mean(np.arange(4.0), np.ones(4), 0.0, 5.0)
    with pytest.raises(MeasureError, match="empty"):
        time_mean([], [], 0.0, 1.0)
