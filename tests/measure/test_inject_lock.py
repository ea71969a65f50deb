import math

import numpy as np
import pytest

from inject import CHAIN, N, RUNGS, T0, rung_ladder
from measure import MeasureError, decay_lock, lock_ladder


def sine_chain(range_pct, start=90e-12):
    """Edge phases (s) of each segment of the bench's chain for a ring whose phase transfer is a
    sine with the given lock range: the pulse moves the edge by -A sin(2 pi phase / T), the
    offset alpha by -N alpha T a reference period."""
    amplitude = N * range_pct / 100 * T0
    phase, found, offsets = start, {}, {}
    for tag, alpha, pulses in CHAIN:
        found[tag], offsets[tag] = [], alpha
        for _ in range(pulses):
            found[tag].append(phase)
            phase = phase - amplitude * math.sin(2 * math.pi * phase / T0) + N * alpha * T0
    return {tag: np.array(p) for tag, p in found.items()}, offsets


@pytest.mark.parametrize("range_pct", [0.59, 0.61])
def test_a_range_just_short_of_the_rung_fails_it(range_pct):
    # a phase that lingers near the edge of the range looks converging over four or five pulses
    # and slips a cycle some twenty pulses later; the 0.6 % rung sits at 0.62 %
    phases, offsets = sine_chain(range_pct)
    reached, verdicts = rung_ladder(phases, offsets)
    assert not verdicts["lock_p6"][0] and not verdicts["lock_m6"][0]
    assert verdicts["lock_p6"][1] > 0.9
    assert reached == 0


@pytest.mark.parametrize("range_pct, expected", [(0.65, 0.62), (0.80, 0.62), (0.9, 0.82)])
def test_the_ladder_climbs_to_the_last_rung_that_locks(range_pct, expected):
    phases, offsets = sine_chain(range_pct)
    reached, verdicts = rung_ladder(phases, offsets)
    assert reached == pytest.approx(expected)
    assert verdicts["lock_p6"][0] and verdicts["lock_m6"][0]


def test_a_slow_but_converging_rung_locks():
    # 0.66 of the move left at each pulse, 6.5 ps still to go after the fifth
    last = 6.5e-12 * (1 - 0.66) / 0.66
    moves = last * 0.66 ** (np.arange(8) - 3)
    phases = 150e-12 + np.concatenate([[0], np.cumsum(moves)])
    locks, worst, rest = decay_lock(phases, T0)
    assert locks
    assert worst == pytest.approx(0.66, rel=1e-6)
    assert rest == pytest.approx(moves[-1] * 0.66 / 0.34, rel=1e-6)
    # with the readout's scatter on every phase
    noisy = phases + np.random.default_rng(3).uniform(-0.05e-12, 0.05e-12, len(phases))
    assert decay_lock(noisy, T0)[0]


def test_an_overshooting_convergence_locks():
    moves = 20e-12 * (-0.5) ** np.arange(8)
    assert decay_lock(150e-12 + np.concatenate([[0], np.cumsum(moves)]), T0)[0]


def test_a_slip_fails():
    assert not decay_lock(150e-12 + 30e-12 * np.arange(9), T0)[0]
    # moves that shrink and then grow again
    assert not decay_lock(150e-12 + np.cumsum([0, 20, 8, 4, 3, 3.5, 5, 9, 20]) * 1e-12, T0)[0]
    # a move of half a period is a cycle slip, whatever follows
    assert decay_lock(150e-12 + np.array([0, 160, 160.1, 160.1, 160.1, 160.1]) * 1e-12, T0) == (False, math.inf, math.inf)


def test_a_settled_phase_locks_and_a_late_move_fails_it():
    settled = 150e-12 + np.array([0, 0.05, 0.02, 0.07, 0.06, 0.1, 0.04]) * 1e-12
    assert decay_lock(settled, T0)[0]
    assert not decay_lock(np.append(settled, settled[-1] + 1.0e-12), T0)[0]


def test_a_slow_decay_with_much_left_fails():
    # ratio 0.85 sustained but 17 ps still to go after the last pulse
    moves = 12e-12 * 0.85 ** np.arange(8)
    locks, worst, rest = decay_lock(150e-12 + np.concatenate([[0], np.cumsum(moves)]), T0)
    assert worst == pytest.approx(0.85) and rest > 10e-12 and not locks


@pytest.mark.parametrize("phases", [[150e-12, 151e-12, 151.5e-12, 151.6e-12],
                                    [150e-12, math.nan, 151e-12, 151e-12, 151e-12, 151e-12], []])
def test_short_or_garbled_phases_raise(phases):
    with pytest.raises(MeasureError):
        decay_lock(phases, T0)


def test_a_period_that_is_no_period_raises():
    with pytest.raises(MeasureError, match="period"):
        decay_lock(150e-12 + np.zeros(6), 0.0)


@pytest.mark.parametrize("plus, minus", [(True, False), (False, True)])
def test_the_ladder_needs_both_sides(plus, minus):
    rungs = [(0.006, [(0.00605, True), (-0.00605, True)]), (0.008, [(0.00805, plus), (-0.00805, minus)])]
    assert lock_ladder(rungs) == pytest.approx(0.00605)
    assert lock_ladder(rungs[::-1]) == pytest.approx(0.00605)


@pytest.mark.parametrize("plus, minus", [(0.00604, -0.00598), (0.00598, -0.00604)])
def test_the_ladder_reads_the_smaller_measured_offset(plus, minus):
    assert lock_ladder([(0.006, [(plus, True), (minus, True)])]) == pytest.approx(0.00598)


def test_a_failed_first_rung_reaches_nothing():
    assert lock_ladder([(0.006, [(0.006, False), (-0.006, True)]), (0.008, [(0.008, True), (-0.008, True)])]) == 0


@pytest.mark.parametrize("rungs", [[], [(0.006, [(0.006, True)])], [(0.006, [(0.006, True), (0.0061, True)])],
                                   [(0.006, [(math.nan, True), (-0.006, True)])]])
def test_a_garbled_ladder_raises(rungs):
    with pytest.raises(MeasureError):
        lock_ladder(rungs)


def test_the_rungs_are_the_chains():
    tags = {tag for tag, _, _ in CHAIN}
    assert all(plus in tags and minus in tags for _, plus, minus in RUNGS)


def test_a_converged_rung_with_the_readouts_scatter_locks():
    # the +0.6 % rung at slow, edge phases as the inject bench printed them (ps)
    slow_p6 = np.array([12.17, -45.37, -63.37, -71.26, -74.00, -74.96, -75.21, -75.58, -75.67]) * 1e-12
    locks, worst, rest = decay_lock(slow_p6, T0)
    assert locks and worst < 0.5 and rest < 0.5e-12
    # the -0.6 % rung of the same run slips
    slow_m6 = np.array([26.34, 82.57, 99.44, 109.39, 117.67, 126.52, 138.50, 161.02, 271.63]) * 1e-12
    assert not decay_lock(slow_m6, T0)[0]
