import math

import numpy as np
import pytest

from edges import clean_rising, clock_resolution, crossings
from measure import MeasureError, drift_levels, free_offset, odd_part, stretch_period

F0 = 3.2e9
STEP = 12.5e-12
LABELS = ["+10", "+3", "-3", "-10", "-10", "-3", "+3", "+10"]


def readings(odd10, odd3, drift=7e-6, even=500e-6, scatter=0.0):
    level = {"+10": even + odd10, "-10": even - odd10, "+3": even + odd3, "-3": even - odd3}
    noise = np.random.default_rng(5).uniform(-scatter, scatter, len(LABELS))
    return [1 + level[label] + drift * k + e for k, (label, e) in enumerate(zip(LABELS, noise))]


@pytest.mark.parametrize("odd10, odd3", [(30e-6, 20e-6), (-20e-6, 45e-6)])
def test_the_odd_part_is_half_the_difference_with_the_drift_taken_out(odd10, odd3):
    levels, drift, spread = drift_levels(readings(odd10, odd3), LABELS)
    assert drift == pytest.approx(7e-6, abs=1e-9)
    assert spread < 1e-9
    # (1 + e + o) against (1 + e - o): the odd part is o / (1 + e), not 2 o; e is 0.05 %
    assert odd_part(levels["+10"], levels["-10"]) == pytest.approx(odd10, abs=0.05e-6)
    assert odd_part(levels["+3"], levels["-3"]) == pytest.approx(odd3, abs=0.05e-6)
    assert odd_part(levels["-10"], levels["+10"]) == pytest.approx(-odd10, abs=0.05e-6)


def test_a_scatter_shows_in_the_spread():
    _, _, spread = drift_levels(readings(30e-6, 20e-6, scatter=20e-6), LABELS)
    assert 1e-6 < spread < 30e-6


@pytest.mark.parametrize("values, labels", [([1.0, math.nan, 1.0, 1.0, 1.0], ["a", "b", "a", "b", "a"]),
                                            ([1.0, 1.0, 1.0], ["a", "b", "a"]),
                                            ([1.0, 1.0, 1.0, 1.0], ["a", "b", "a"])])
def test_garbled_readings_raise(values, labels):
    with pytest.raises(MeasureError):
        drift_levels(values, labels)


@pytest.mark.parametrize("plus, minus", [(0.0, 1.0), (1.0, math.nan)])
def test_garbled_odd_part_raises(plus, minus):
    with pytest.raises(MeasureError):
        odd_part(plus, minus)


def clock(frequency, sharpness, steps, phase=0.4):
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t, 0.27 * np.tanh(sharpness * np.sin(2 * np.pi * frequency * t + phase)) / np.tanh(sharpness)


@pytest.mark.parametrize("offset", [700e-6, -300e-6])
def test_a_clean_clock_reads_within_10_ppm_a_period_at_the_bench_step(offset):
    # the ring's differential output at tt: 0.27 V, 5.7 mV/ps at its crossings (sharpness 0.4)
    t, v = clock(F0 * (1 + offset), 0.6, np.full(8000, STEP))
    rising = clean_rising(t, v, order=3)
    for start in np.arange(5e-9, 85e-9, 10e-9):
        assert free_offset(rising, start, start + 10e-9, F0) == pytest.approx(offset, abs=10e-6)


def test_cubic_crossings_beat_linear_on_a_sine():
    t, v = clock(F0 * 1.0007, 1e-6, np.full(800, STEP))
    found = crossings(t, v, order=3)
    exact = (np.arange(1, len(found) + 1) * 2 * np.pi - 0.4) / (2 * np.pi * F0 * 1.0007)
    assert len(found) == 32
    assert np.max(np.abs(crossings(t, v, order=3) - exact)) < 1e-15
    assert np.max(np.abs(crossings(t, v) - exact)) > 1e-14


def test_an_unknown_crossing_order_raises():
    t, v = clock(F0, 1.0, np.full(100, STEP))
    with pytest.raises(MeasureError, match="order"):
        crossings(t, v, order=2)


def test_clock_resolution_tells_a_fine_sampling_from_a_coarse_one():
    windows = [(s, s + 10e-9) for s in np.arange(5e-9, 85e-9, 10e-9)]
    t, v = clock(F0 * 1.0007, 0.6, np.full(8000, STEP))
    assert clock_resolution(t, v, windows, F0 * 1.0007) < 2e-6
    # a sharp clock sampled at the same step, read with straight lines, is far coarser
    t, v = clock(F0 * 1.0007, 8.0, np.full(8000, STEP))
    assert clock_resolution(t, v, windows, F0 * 1.0007, order=1) > 10e-6


def test_clock_resolution_without_a_clock_raises():
    t = np.arange(0, 20e-9, STEP)
    with pytest.raises(MeasureError):
        clock_resolution(t, np.zeros(len(t)), [(1e-9, 11e-9)], F0)


def kicked_edges(period=312.5e-12, kick=0.5e-12, count=30):
    edges = 1e-9 + period * np.arange(count)
    edges[15:] += kick
    return edges


def test_a_stretch_period_counts_the_kick_inside_it():
    edges = kicked_edges()
    assert stretch_period(edges, [(0.9e-9, 11e-9)]) == pytest.approx(312.5e-12 + 0.5e-12 / 29, rel=1e-12)
    # two stretches: span over cycles
    both = np.concatenate([edges, 20e-9 + 312e-12 * np.arange(11)])
    assert stretch_period(both, [(0.9e-9, 11e-9), (19.9e-9, 24e-9)]) == pytest.approx(
        (29 * 312.5e-12 + 0.5e-12 + 10 * 312e-12) / 39, rel=1e-12)


@pytest.mark.parametrize("edges, stretches", [(np.delete(kicked_edges(), 10), [(0.9e-9, 11e-9)]),
                                               (np.sort(np.append(kicked_edges(), 4.1e-9)), [(0.9e-9, 11e-9)]),
                                               (kicked_edges(), [(0.9e-9, 1.5e-9)]),
                                               (kicked_edges(), []),
                                               (np.append(kicked_edges()[:-1], math.nan), [(0.9e-9, 11e-9)])])
def test_garbled_stretches_raise(edges, stretches):
    with pytest.raises(MeasureError):
        stretch_period(edges, stretches)
