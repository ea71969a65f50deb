import os

import numpy as np
import pytest

from edges import clean_rising, crossings, edge_phases, read_wrdata
from measure import MeasureError

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
DELAY = 37.3e-12


def sine():
    steps = np.random.default_rng(7).uniform(3e-12, 6e-12, 600)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t, 0.4 * np.sin(2 * np.pi * FREQUENCY * (t - DELAY))


def test_sine_crossings_to_a_tenth_of_a_ps():
    t, v = sine()
    rising, falling = crossings(t, v), crossings(t, v, rising=False)
    count = np.arange(len(rising))
    assert len(rising) == 9 and len(falling) == 9
    assert np.max(np.abs(rising - (DELAY + count * PERIOD))) < 0.1e-12
    assert np.max(np.abs(falling - (DELAY + (count + 0.5) * PERIOD))) < 0.1e-12


def test_crossings_at_a_level():
    t, v = sine()
    expected = DELAY + (np.arange(9) + 1 / 12) * PERIOD
    assert np.max(np.abs(crossings(t, v, 0.2) - expected)) < 0.1e-12


def notched_clock(cycles=6):
    knots = [(0, -0.3), (100, -0.3), (130, 0.0), (140, 0.05), (145, -0.04), (160, 0.3),
             (220, 0.3), (225, -0.05), (230, 0.3), (270, 0.3), (300, -0.3)]
    times = [(k * 312 + at) * 1e-12 for k in range(cycles) for at, _ in knots]
    values = [value for _ in range(cycles) for _, value in knots]
    t = np.arange(0, cycles * 312) * 1e-12
    return t, np.interp(t, times, values)


def test_clean_rising_skips_notches():
    t, v = notched_clock()
    edge = 145 + 15 * 0.04 / 0.34
    expected = (np.arange(6) * 312 + edge) * 1e-12
    assert len(crossings(t, v)) == 18
    found = clean_rising(t, v)
    assert len(found) == 6
    assert np.max(np.abs(found - expected)) < 0.1e-12


@pytest.mark.parametrize("start, step", [(0.75, 0.1), (0.25, -0.1)])
def test_edge_phases_unwrap_across_a_period(start, step):
    reference = np.arange(8) * 1e-8
    phases = (start + step * np.arange(8)) * PERIOD
    rising = np.sort(np.concatenate([edge + np.mod(phase, PERIOD) + np.arange(32) * PERIOD
                                     for edge, phase in zip(reference, phases)]))
    found = edge_phases(reference, rising, PERIOD)
    assert np.max(np.abs(found - phases)) < 0.1e-12


def test_edge_phases_stop_at_the_last_output_edge():
    reference = np.arange(4) * 1e-8
    rising = np.array([1e-10, 1.01e-8 + 1e-12])
    assert len(edge_phases(reference, rising, PERIOD)) == 2


def test_read_wrdata_matches_ngspice(cases):
    waves = read_wrdata(os.path.join(cases, "wrdata_good.txt"))
    assert list(waves) == ["time", "v(in)", "v(out)"]
    assert len(waves["time"]) == 130
    # ngspice's own meas in the same run gave 1.957641e-10
    assert crossings(waves["time"], waves["v(out)"], 0.5)[0] == pytest.approx(1.957641e-10, abs=1e-16)


def test_read_wrdata_truncated(cases):
    with pytest.raises(MeasureError, match="row 60 has 2 columns against 3 names .the file ends mid-row"):
        read_wrdata(os.path.join(cases, "wrdata_truncated.txt"))


def test_read_wrdata_header_mismatch(cases):
    with pytest.raises(MeasureError, match="2 names but 3 columns"):
        read_wrdata(os.path.join(cases, "wrdata_mismatch.txt"))


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(str(path))


def test_read_wrdata_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(a)\n")
    with pytest.raises(MeasureError, match="no rows"):
        read_wrdata(str(path))


def test_read_wrdata_non_finite(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-12 nan\n")
    with pytest.raises(MeasureError, match="row 2 holds a non-finite"):
        read_wrdata(str(path))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(str(tmp_path / "absent.txt"))
