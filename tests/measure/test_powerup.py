import math

import numpy as np
import pytest

from measure import MeasureError, powerup_settle, powerup_share

SINCE = 1e-6
STEP = 0.05e-6
T = np.arange(0, 200e-6 + STEP / 2, STEP)
# fixed parts of each port and the fine word's full scale
SIG, LAT, FINE = 54e-6, 46e-6, 6.8e-6


def ports(main_share, replica_share):
    """Port currents with the main at word 4095 and the replica at 0, each ring's fine part at its share."""
    return (SIG + main_share * FINE, np.full_like(T, LAT), np.full_like(T, SIG), LAT + replica_share * FINE)


def stepped(at, low=0.2):
    return np.where(T < at, low, 1.0)


def exponential(tau):
    return np.where(T < SINCE, 0.0, 1.0 - np.exp(-(T - SINCE) / tau))


@pytest.mark.parametrize("main_at, replica_at", [(30e-6, 50e-6), (50e-6, 30e-6)])
def test_settle_is_the_later_ring(main_at, replica_at):
    got = powerup_settle(T, ports(stepped(main_at), stepped(replica_at)), SINCE)
    assert got == pytest.approx(50e-6 - SINCE, abs=STEP)


def test_settle_of_one_time_constant():
    # with equal fixed parts either split lies 4095 LAT (1 - g) / (2 LAT + g FINE) LSB from its end
    tau = 12e-6
    share = exponential(tau)
    u = (2 * LAT + FINE) / (4095 * LAT + FINE)
    sig = LAT
    got = powerup_settle(T, (sig + share * FINE, np.full_like(T, LAT), np.full_like(T, sig), LAT + share * FINE), SINCE)
    assert got == pytest.approx(tau * math.log(1 / u), rel=2e-3)


def test_settle_zero_when_settled_at_the_enable():
    assert powerup_settle(T, ports(np.ones_like(T), np.ones_like(T)), SINCE) == 0.0


def test_settle_refuses_a_run_still_moving():
    with pytest.raises(MeasureError, match="not settled"):
        powerup_settle(T, ports(exponential(60e-6), exponential(60e-6)), SINCE)


def test_settle_refuses_swapped_words():
    sig_m, lat_m, sig_r, lat_r = ports(np.ones_like(T), np.ones_like(T))
    with pytest.raises(MeasureError, match="fine part"):
        powerup_settle(T, (sig_r, lat_r, sig_m, lat_m), SINCE)


@pytest.mark.parametrize("change, match", [
    (lambda t, p: (t, p[:3]), "four port currents"),
    (lambda t, p: (t, (p[0], p[1], p[2], np.where(t > 1e-4, np.nan, p[3]))), "non-finite"),
    (lambda t, p: (t[::-1], p), "not strictly increasing"),
    (lambda t, p: (t[:-10], p), "differ in shape"),
    (lambda t, p: (t, (p[0], p[1], p[2], -p[3])), "not positive"),
])
def test_garbled_input_fails(change, match):
    t, p = change(T, ports(np.ones_like(T), np.ones_like(T)))
    with pytest.raises(MeasureError, match=match):
        powerup_settle(t, p, SINCE)
    with pytest.raises(MeasureError, match=match):
        powerup_share(t, p, SINCE)


def test_enable_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        powerup_settle(T, ports(np.ones_like(T), np.ones_like(T)), 300e-6)


def test_share_follows_the_fine_part():
    tau = 10e-6
    grid, share = powerup_share(T, ports(exponential(tau), exponential(tau)), SINCE, step=0.25e-6)
    assert grid[0] == 0.0 and grid[1] == pytest.approx(0.25e-6)
    assert share[0] == pytest.approx(0.0, abs=1e-12)
    at_tau = np.searchsorted(grid, tau - 1e-12)
    assert share[at_tau] == pytest.approx(1 - math.exp(-1), abs=1e-3)
    assert share[-1] == pytest.approx(1.0, abs=1e-6)


def test_share_swapped_words_fail():
    sig_m, lat_m, sig_r, lat_r = ports(exponential(5e-6), exponential(5e-6))
    with pytest.raises(MeasureError, match="fine part"):
        powerup_share(T, (sig_r, lat_r, sig_m, lat_m), SINCE)
