import math

import numpy as np
import pytest

import jitter
from measure import MeasureError

F0, FREF = 3.2e9, 100e6
BAND = (10e3, 50e6)
GRID = np.logspace(3, 8, 51)


def test_white_phase_noise():
    # L flat at -120 dBc/Hz: 2 x 1e-12 x (50e6 - 1e4) under the root, over 2 pi f0
    got = jitter.integrated_jitter(GRID, np.full(GRID.shape, 1e-12), F0, BAND)
    assert got == pytest.approx(math.sqrt(2e-12 * (50e6 - 1e4)) / (2 * math.pi * F0), rel=1e-9)
    assert got == pytest.approx(497.4e-15, rel=1e-3)


def test_random_walk_phase_noise():
    # c / f^2 integrates to c (1/f1 - 1/f2) whatever the grid, as the integral is a power law
    c = 100.0
    got = jitter.integrated_jitter(GRID, c / GRID ** 2, F0, BAND)
    assert got == pytest.approx(math.sqrt(2 * c * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * F0), rel=1e-9)


def test_locked_lorentzian():
    # c / (fc^2 + f^2), the high-passed random walk: c / fc (atan(f2/fc) - atan(f1/fc))
    c, beta = 2200.0, 1.0
    fc = beta * FREF / (2 * math.pi)
    ssb = c / GRID ** 2 * jitter.injection_highpass(GRID, beta, FREF)
    fine = np.logspace(3, 8, 2001)
    expected = math.sqrt(2 * c / fc * (math.atan(50e6 / fc) - math.atan(1e4 / fc))) / (2 * math.pi * F0)
    assert jitter.integrated_jitter(fine, c / fine ** 2 * jitter.injection_highpass(fine, beta, FREF), F0) == \
        pytest.approx(expected, rel=1e-4)
    assert jitter.integrated_jitter(GRID, ssb, F0) == pytest.approx(expected, rel=0.02)


def test_band_outside_offsets_fails():
    with pytest.raises(MeasureError, match="not inside"):
        jitter.integrated_jitter(np.logspace(5, 8, 10), np.ones(10), F0, BAND)


@pytest.mark.parametrize("bad", [np.nan, -1e-12])
def test_garbled_phase_noise_fails(bad):
    ssb = np.full(GRID.shape, 1e-12)
    ssb[7] = bad
    with pytest.raises(MeasureError):
        jitter.integrated_jitter(GRID, ssb, F0, BAND)


def test_highpass_corner_and_slope():
    fc = jitter.injection_corner(1.2, FREF)
    assert fc == pytest.approx(1.2 * FREF / (2 * math.pi))
    assert jitter.injection_highpass([fc], 1.2, FREF)[0] == pytest.approx(0.5)
    assert jitter.injection_lowpass([fc], 1.2, FREF)[0] == pytest.approx(0.5)
    # 20 dB a decade below the corner, flat above it; the two parts add to one
    low = jitter.injection_highpass([fc / 100, fc / 1000], 1.2, FREF)
    assert 10 * math.log10(low[0] / low[1]) == pytest.approx(20, abs=0.01)
    assert jitter.injection_highpass([100 * fc], 1.2, FREF)[0] == pytest.approx(1, abs=1e-3)
    f = np.logspace(4, 8, 9)
    assert np.allclose(jitter.injection_highpass(f, 0.7, FREF) + jitter.injection_lowpass(f, 0.7, FREF), 1)


def test_highpass_follows_beta():
    # twice beta, twice the corner: at a tenth of the first corner the ring's noise falls 6 dB
    f = [jitter.injection_corner(0.5, FREF) / 10]
    ratio = jitter.injection_highpass(f, 0.5, FREF)[0] / jitter.injection_highpass(f, 1.0, FREF)[0]
    assert 10 * math.log10(ratio) == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("beta", [0.0, 2.0, -0.5, float("nan")])
def test_beta_outside_range_fails(beta):
    with pytest.raises(MeasureError):
        jitter.injection_corner(beta, FREF)


def test_reference_path_times_n():
    # 0.1 ps white up to fref/2 comes back as 0.1 ps over that band inside the corner, and the
    # reference's own phase noise is N^2 below the output's
    f = np.logspace(3, math.log10(FREF / 2), 40)
    ssb = jitter.reference_noise(f, 0.1e-12, FREF, F0)
    assert jitter.integrated_jitter(f, ssb, F0, (f[0], f[-1])) == pytest.approx(0.1e-12, rel=1e-4)
    own = (2 * math.pi * FREF) ** 2 * (0.1e-12) ** 2 / FREF
    assert ssb[0] / own == pytest.approx(32 ** 2)


def synthetic_kicks(isf, q=0.25e-15, period=1 / F0, kicks=32, spacing=5, speed=1.0):
    """Edge times of a free clock and of a clock speed times as fast kicked at phases j/kicks of
    the free clock's cycle, every kick moving every later edge by isf(phase) q (delay positive),
    the phase read on the kicked clock; and the kick times and phases."""
    edges_free = 1e-9 + np.arange(kicks * spacing + 4 * spacing + kicks // 2) * period
    times = edges_free[0] + (spacing * np.arange(kicks) + 1 + np.arange(kicks) / kicks) * period
    kicked = edges_free[0] + (edges_free - edges_free[0]) / speed
    phases = jitter.kick_phases(kicked, times)
    for t, p in zip(times, phases):
        kicked[kicked > t + 0.2 * period / speed] += isf(p) * q
    return kicked, edges_free, times, phases


def test_isf_from_synthetic_kicks():
    def isf(p):
        return 1e3 * (0.2 + np.sin(2 * np.pi * p) + 0.3 * np.cos(4 * np.pi * p))
    kicked, free, times, phases = synthetic_kicks(isf)
    shifts = jitter.kick_shifts(kicked, free, times, 1 / F0)[0]
    assert np.allclose(shifts / 0.25e-15, isf(phases), rtol=1e-6)
    apart = jitter.kick_phases(free, times) - phases
    assert np.allclose(apart - np.round(apart), 0, atol=1e-9)
    coefficients = jitter.fourier_fit(phases, shifts / 0.25e-15)
    assert coefficients[:5] == pytest.approx([200, 0, 1000, 300, 0], abs=1e-6)
    assert np.sqrt(np.mean(jitter.fourier_eval(coefficients, np.arange(64) / 64) ** 2)) == \
        pytest.approx(1e3 * math.sqrt(0.04 + 0.5 + 0.045), rel=1e-6)


def test_kick_sign_is_kept():
    # a kick that advances the edges reads negative, one that delays them positive
    def isf(p):
        return -1e3 if p < 0.5 else 2e3
    kicked, free, times, phases = synthetic_kicks(isf)
    shifts = jitter.kick_shifts(kicked, free, times, 1 / F0)[0]
    assert np.all(shifts[phases < 0.5] < 0) and np.all(shifts[phases >= 0.5] > 0)
    assert shifts[phases >= 0.5][0] / shifts[phases < 0.5][0] == pytest.approx(-2)


def test_runs_out_of_step_read_the_same():
    # the copies start apart by numerical noise: a constant delay of 86 ps (measured at tt) or of
    # nearly half a period does not move the shifts
    def isf(p):
        return 1e3 * np.cos(2 * np.pi * p)
    kicked, free, times, phases = synthetic_kicks(isf)
    for offset in (86e-12, -0.45 / F0):
        shifts = jitter.kick_shifts(kicked, free + offset, times, 1 / F0)[0]
        assert np.allclose(shifts / 0.25e-15, isf(phases), rtol=1e-6, atol=1e-6)


def test_copies_at_two_frequencies_read_the_same():
    # the kicked copy's period 500 ppm longer than the free one's: its edges drift 0.156 ps a
    # cycle, which the fit takes out and returns
    def isf(p):
        return 1e3 * np.sin(2 * np.pi * p)
    kicked, free, times, phases = synthetic_kicks(isf, speed=1 / 1.0005)
    shifts, drift = jitter.kick_shifts(kicked, free, times, 1 / F0)
    assert drift == pytest.approx(500e-6, rel=1e-6)
    assert np.allclose(shifts / 0.25e-15, isf(phases), rtol=1e-6)
    kicked, free, times, _ = synthetic_kicks(isf)
    assert jitter.kick_shifts(kicked, free, times, 1 / F0)[1] == pytest.approx(0, abs=1e-12)


def test_copies_a_percent_apart_read_the_same():
    # sample 2 at tt put the copies 1.2 % apart, 3.7 ps a cycle: the delay passes half a period
    # within 40 cycles and must not wrap
    def isf(p):
        return 1e3 * np.sin(2 * np.pi * p)
    kicked, free, times, phases = synthetic_kicks(isf, speed=1.012)
    shifts, drift = jitter.kick_shifts(kicked, free, times, 1 / F0)
    assert drift == pytest.approx(1 / 1.012 - 1, rel=1e-6)
    assert np.allclose(shifts / 0.25e-15, isf(phases), rtol=1e-6)


def test_extra_edge_fails():
    kicked, free, times, _ = synthetic_kicks(lambda p: 1e3)
    glitch = 0.5 * (kicked[60] + kicked[61])
    with pytest.raises(MeasureError, match="missing or extra"):
        jitter.kick_shifts(np.sort(np.append(kicked, glitch)), free, times, 1 / F0)


def test_kicks_too_close_to_read_fail():
    kicked, free, times, _ = synthetic_kicks(lambda p: 1e3, spacing=2)
    with pytest.raises(MeasureError, match="no edge to read"):
        jitter.kick_shifts(kicked, free, times, 1 / F0)[0]


def test_fit_refuses_a_gap():
    phases = np.linspace(0, 0.5, 32, endpoint=False)
    with pytest.raises(MeasureError, match="gap"):
        jitter.fourier_fit(phases, np.sin(2 * np.pi * phases))


def test_hajimiri_thermal_and_flicker():
    # one source, ISF 1e3 s/C at every state: thermal f0^2/(2f^2) 1e6 W, flicker with the dc term
    f = np.array([1e4, 1e6])
    isf = np.full((1, 4), 1e3)
    white = np.full((1, 4), 1e-22)
    flicker = np.broadcast_to(1e-18 / f, (1, 4, 2))
    thermal, flick = jitter.hajimiri(f, F0, isf, white, flicker)
    assert thermal == pytest.approx(F0 ** 2 / (2 * f ** 2) * 1e6 * 1e-22)
    assert flick == pytest.approx(F0 ** 2 / (2 * f ** 2) * 1e6 * 1e-18 / f)


def test_hajimiri_flicker_needs_a_dc_term():
    # an ISF of zero mean under a steady source upconverts no flicker, while its thermal part stays;
    # the same ISF under a source that is on only in the positive half does
    f = np.array([1e5])
    isf = np.array([[1e3, 1e3, -1e3, -1e3]])
    flat = np.full((1, 4, 1), 1e-20)
    half = np.array([[[1e-20], [1e-20], [0.0], [0.0]]])
    thermal, flick = jitter.hajimiri(f, F0, isf, np.full((1, 4), 1e-22), flat)
    assert flick[0] == pytest.approx(0, abs=1e-30) and thermal[0] > 0
    _, flick = jitter.hajimiri(f, F0, isf, np.zeros((1, 4)), half)
    assert flick[0] == pytest.approx(F0 ** 2 / (2 * f[0] ** 2) * (0.5e3) ** 2 * 1e-20)


def test_hajimiri_garbled_shapes_fail():
    with pytest.raises(MeasureError, match="shapes"):
        jitter.hajimiri([1e5], F0, np.ones((2, 4)), np.ones((2, 3)), np.ones((2, 4, 1)))


def test_beta_from_a_sine_transfer():
    # gain = A sin(2 pi phase)/(2 pi) in periods: beta is A at the zero, in both directions of phase
    phases = np.arange(-16, 16) / 32
    for amplitude in (0.6, 1.4):
        gains = amplitude * np.sin(2 * np.pi * phases) / (2 * np.pi)
        assert jitter.beta_from_ptf(phases, gains) == pytest.approx(amplitude, rel=0.01)


def test_beta_from_a_garbled_transfer_fails():
    phases = np.arange(-16, 16) / 32
    with pytest.raises(MeasureError, match="no falling zero"):
        jitter.beta_from_ptf(phases, np.full(32, 0.1))
    gains = 0.2 * np.sin(2 * np.pi * phases)
    gains[9] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        jitter.beta_from_ptf(phases, gains)
    with pytest.raises(MeasureError):
        jitter.beta_from_ptf(phases[:5], phases[:5])
