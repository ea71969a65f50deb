import math

import numpy as np
import pytest

from measure import MeasureError, sawtooth_scaled, spectrum_spur

F0, FREF, N = 3.2e9, 100e6, 32
START, END = 10e-9, 30e-9
TIME = np.arange(0, 40e-9, 2e-12)


def bessel(order, argument):
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return float(np.mean(np.cos(order * angle - argument * np.sin(angle))))


@pytest.mark.parametrize("deviation", [0.1, 0.5])
def test_sinusoidal_phase_modulation(deviation):
    v = np.sin(2 * np.pi * F0 * TIME + deviation * np.sin(2 * np.pi * FREF * TIME + 0.3))
    expected = 20 * math.log10(bessel(1, deviation) / bessel(0, deviation))
    assert spectrum_spur(TIME, v, START, END, F0, FREF) == pytest.approx(expected, abs=0.2)


def test_phase_sawtooth():
    # the phase ramps by 2 pi N alpha in each reference period. 20 log10(N alpha) is -34.33 dBc,
    # and this FFT of a real sine gives -34.03 dBc above the carrier and -34.64 dBc below it. The
    # sawtooth's harmonics fall slowly and reach the sidebands from -f0 as well.
    alpha = 6e-4
    ramp = 2 * np.pi * N * alpha * (np.mod(TIME, 1 / FREF) * FREF - 0.5)
    v = np.sin(2 * np.pi * F0 * TIME + ramp)
    spur = spectrum_spur(TIME, v, START, END, F0, FREF)
    assert spur == pytest.approx(-34.03, abs=0.02)
    assert spur == pytest.approx(20 * math.log10(N * alpha), abs=0.35)


@pytest.mark.parametrize("upper, lower", [(0.03, 0.01), (0.01, 0.03)])
def test_larger_sideband_is_taken(upper, lower):
    v = (np.cos(2 * np.pi * F0 * TIME) + upper * np.cos(2 * np.pi * (F0 + FREF) * TIME)
         + lower * np.cos(2 * np.pi * (F0 - FREF) * TIME))
    assert spectrum_spur(TIME, v, START, END, F0, FREF) == pytest.approx(20 * math.log10(0.03), abs=0.01)


def test_flat_signal_raises():
    with pytest.raises(MeasureError, match="flat"):
        spectrum_spur(TIME, np.full(len(TIME), 1.2), START, END, F0, FREF)


def test_non_finite_signal_raises():
    v = np.sin(2 * np.pi * F0 * TIME)
    v[12345] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        spectrum_spur(TIME, v, START, END, F0, FREF)


def test_window_of_a_fractional_period_count_raises():
    v = np.sin(2 * np.pi * F0 * TIME)
    with pytest.raises(MeasureError, match="not a whole number"):
        spectrum_spur(TIME, v, START, START + 2.5 / FREF, F0, FREF)
    spectrum_spur(TIME, v, START, START + 2.00005 / FREF, F0, FREF)


def test_window_outside_the_run_raises():
    v = np.sin(2 * np.pi * F0 * TIME)
    with pytest.raises(MeasureError, match="not inside"):
        spectrum_spur(TIME, v, 30e-9, 50e-9, F0, FREF)


def test_carrier_off_the_reference_grid_raises():
    v = np.sin(2 * np.pi * F0 * TIME)
    with pytest.raises(MeasureError, match="not a whole multiple"):
        spectrum_spur(TIME, v, START, END, 3.25e9, FREF)


@pytest.mark.parametrize("alpha, expected", [(6e-4, -34.03), (-6e-4, -34.30), (12e-4, -27.84), (3e-4, -40.14)])
def test_phase_sawtooth_over_one_reference_period(alpha, expected):
    # the inject bench reads one period, placed anywhere in the settled stretch; doubling the
    # offset raises the spur by 6 dB and its sign moves it by 0.3 dB only
    ramp = 2 * np.pi * N * alpha * (np.mod(TIME, 1 / FREF) * FREF - 0.5)
    v = np.sin(2 * np.pi * F0 * TIME + ramp)
    for start in (10e-9, 13e-9):
        assert spectrum_spur(TIME, v, start, start + 1 / FREF, F0, FREF) == pytest.approx(expected, abs=0.02)


def test_pure_tone_has_no_spur():
    v = np.sin(2 * np.pi * F0 * TIME + 0.7)
    assert spectrum_spur(TIME, v, 13e-9, 23e-9, F0, FREF) < -100


def sawtooth_spur(alpha, start=10e-9):
    ramp = 2 * np.pi * N * alpha * (np.mod(TIME, 1 / FREF) * FREF - 0.5)
    return spectrum_spur(TIME, np.sin(2 * np.pi * F0 * TIME + ramp), start, start + 1 / FREF, F0, FREF)


@pytest.mark.parametrize("measured", [5e-4, 7e-4])
def test_a_spur_scaled_by_the_sawtooth_law_reads_as_at_its_target(measured):
    # a spur read at 0.05 or 0.07 % and moved to 0.06 % matches the spur read at 0.06 %; left
    # unscaled it is about 1.3 to 1.6 dB off
    scaled = sawtooth_scaled(sawtooth_spur(measured), measured, 6e-4)
    assert scaled == pytest.approx(sawtooth_spur(6e-4), abs=0.05)
    assert abs(sawtooth_spur(measured) - sawtooth_spur(6e-4)) > 1.2


def test_the_sawtooth_law_moves_the_right_way():
    assert sawtooth_scaled(-34.0, 5e-4, 6e-4) == pytest.approx(-34.0 + 20 * math.log10(1.2))
    assert sawtooth_scaled(-34.0, -7e-4, -6e-4) == pytest.approx(-34.0 - 20 * math.log10(7 / 6))


@pytest.mark.parametrize("offset, target", [(6e-4, -6e-4), (3e-4, 6e-4 * 1.01), (0.0, 6e-4), (6e-4, 0.0), (math.nan, 6e-4)])
def test_a_scaling_far_from_the_target_raises(offset, target):
    with pytest.raises(MeasureError):
        sawtooth_scaled(-34.0, offset, target)


def test_spur_figures_take_the_worse_scaled_sign():
    from inject import spur_figures
    offsets = {"spur_p": 5.5e-4, "spur_m": -6.6e-4, "goal_p": 3e-4, "goal_m": -3e-4}
    raw = {"spur_p": -34.0, "spur_m": -33.5, "goal_p": -40.0, "goal_m": -39.0}
    found = spur_figures(raw, offsets)
    assert found["spur_p"] == pytest.approx(-34.0 + 20 * math.log10(6 / 5.5))
    assert found["spur_m"] == pytest.approx(-33.5 - 20 * math.log10(6.6 / 6))
    assert found["spur"] == pytest.approx(found["spur_p"])
    assert found["spur_raw"] == -33.5
    assert found["spur_goal"] == -39.0
    swapped = spur_figures({"spur_p": -33.5, "spur_m": -34.0, "goal_p": -39.0, "goal_m": -40.0},
                           {"spur_p": -offsets["spur_m"], "spur_m": -offsets["spur_p"], "goal_p": 3e-4, "goal_m": -3e-4})
    assert swapped["spur"] == pytest.approx(found["spur"])


def test_a_spur_too_far_from_its_target_gives_no_row():
    from inject import spur_figures
    offsets = {"spur_p": 4.6e-4, "spur_m": -7.4e-4, "goal_p": 1.6e-4, "goal_m": -4.4e-4}
    raw = {"spur_p": -34.4, "spur_m": -30.3, "goal_p": -43.8, "goal_m": -38.9}
    found = spur_figures(raw, offsets)
    assert found["spur"] == pytest.approx(max(-34.4 + 20 * math.log10(6 / 4.6), -30.3 - 20 * math.log10(7.4 / 6)))
    assert found["spur_goal"] is None and found["goal_p"] is None and found["goal_m"] is None
    assert "goal_p" in found["spur_goal_missed"] and "goal_m" in found["spur_goal_missed"]
    assert found["spur_goal_raw"] == -38.9
