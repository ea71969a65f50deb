import numpy as np
import pytest

from measure import MeasureError, settling_tau

F1, STEP, START, STOP = 3.2048e9, 14e-9, 8e-9, 60e-9


def settled_edges(tau, r, f1=F1, step=STEP, stop=STOP, jitter=0.0):
    """Rising edges of a clock at f1 whose frequency moves by r (relative) at step, settling with
    time constant tau: the phase f1 t before the step, then f1 (1 + r) s - f1 r tau (1 - exp(-s / tau))
    more, s the time since the step."""
    def phase(t):
        s = np.maximum(t - step, 0)
        return f1 * t + f1 * r * (s - tau * (1 - np.exp(-s / tau)))

    cycles = np.arange(1, int(phase(stop + 1 / f1)) + 1)
    t = cycles / f1
    for _ in range(50):
        s = np.maximum(t - step, 0)
        slope = f1 * (1 + r * (1 - np.exp(-s / tau)) * (t > step))
        t = t - (phase(t) - cycles) / slope
    return t + np.random.default_rng(7).normal(0, jitter, len(t)) if jitter else t


@pytest.mark.parametrize("tau", [3e-9, 6e-9, 12e-9])
def test_known_time_constant(tau):
    found, r, rms = settling_tau(settled_edges(tau, -0.0014), STEP, START, STOP, 1 / F1)
    assert found == pytest.approx(tau, rel=0.01)
    assert r == pytest.approx(-0.0014, rel=0.01)
    assert rms < 1e-14


def test_a_factor_of_two_and_the_sign_show():
    fast = settling_tau(settled_edges(5e-9, -0.0014), STEP, START, STOP, 1 / F1)
    slow = settling_tau(settled_edges(10e-9, -0.0014), STEP, START, STOP, 1 / F1)
    assert slow[0] / fast[0] == pytest.approx(2, rel=0.02)
    up = settling_tau(settled_edges(5e-9, 0.0014), STEP, START, STOP, 1 / F1)
    assert up[0] == pytest.approx(5e-9, rel=0.01)
    assert up[1] == pytest.approx(0.0014, rel=0.01)


def test_readout_scatter_leaves_the_reading():
    # 0.1 ps of scatter on each edge, the readout's own at the bench's step
    found, _, rms = settling_tau(settled_edges(6e-9, -0.0014, jitter=0.1e-12), STEP, START, STOP, 1 / F1)
    assert found == pytest.approx(6e-9, rel=0.05)
    assert rms == pytest.approx(0.1e-12, rel=0.3)


def test_a_step_at_once_is_no_reading():
    with pytest.raises(MeasureError, match="search's end"):
        settling_tau(settled_edges(1e-15, -0.0014), STEP, START, STOP, 1 / F1)


def test_no_step_is_no_reading():
    edges = settled_edges(6e-9, 0.0, jitter=0.1e-12)
    with pytest.raises(MeasureError):
        settling_tau(edges, STEP, START, STOP, 1 / F1)


def test_garbled_edges_fail():
    edges = settled_edges(6e-9, -0.0014)
    with pytest.raises(MeasureError, match="non-finite"):
        settling_tau(np.where(np.arange(len(edges)) == 60, np.nan, edges), STEP, START, STOP, 1 / F1)
    with pytest.raises(MeasureError, match="missing"):
        settling_tau(np.delete(edges, 70), STEP, START, STOP, 1 / F1)
    with pytest.raises(MeasureError, match="missing"):
        settling_tau(edges[::-1], STEP, START, STOP, 1 / F1)
    with pytest.raises(MeasureError, match="missing"):
        settling_tau(edges, STEP, START, STOP, 2 / F1)
    with pytest.raises(MeasureError, match="edges before"):
        settling_tau(edges[edges > 12e-9], STEP, START, STOP, 1 / F1)
    with pytest.raises(MeasureError, match="edges before"):
        settling_tau(edges[edges < 15e-9], STEP, START, STOP, 1 / F1)
    with pytest.raises(MeasureError, match="does not hold"):
        settling_tau(edges, STOP + 1e-9, START, STOP, 1 / F1)
    with pytest.raises(MeasureError, match="empty"):
        settling_tau([], STEP, START, STOP, 1 / F1)


def test_a_settling_too_slow_for_the_run_is_no_reading():
    with pytest.raises(MeasureError, match="tenth of the step"):
        settling_tau(settled_edges(20e-9, -0.0014), STEP, START, STOP, 1 / F1)
