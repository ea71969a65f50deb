import numpy as np
import pytest

from inject import settling_rest
from measure import MeasureError


def geometric(start, ratio, count):
    # an edge phase that closes 1 - ratio of its error to 200 ps at each pulse
    return 200e-12 + start * ratio ** np.arange(count)


def test_a_converging_phase_has_its_geometric_rest():
    phases = geometric(65e-12, 0.3, 5)
    last_move = 65e-12 * 0.3 ** 3 * 0.7
    assert settling_rest(phases) == pytest.approx(last_move * 0.3 / 0.7, rel=1e-9)


def test_a_slower_convergence_has_more_to_go():
    assert settling_rest(geometric(65e-12, 0.6, 5)) > 4 * settling_rest(geometric(65e-12, 0.3, 5))


def test_the_sign_of_the_approach_does_not_matter():
    assert settling_rest(geometric(-65e-12, 0.3, 5)) == pytest.approx(settling_rest(geometric(65e-12, 0.3, 5)))


def test_an_overshooting_phase_converges_too():
    assert settling_rest(geometric(65e-12, -0.3, 5)) == pytest.approx(settling_rest(geometric(65e-12, 0.3, 5)))


def test_a_slip_never_settles():
    # out of lock the edge phase walks on by about the same step each pulse, or faster
    assert settling_rest(200e-12 + 30e-12 * np.arange(5)) == float("inf")
    assert settling_rest(200e-12 + np.array([0, 25.7e-12, 64.5e-12, 90e-12, 130e-12])) == float("inf")
    # a walk that shrinks and then grows again, as through the edge of the locking range
    assert settling_rest(200e-12 + np.array([0, 20e-12, 30e-12, 35e-12, 45e-12])) == float("inf")


def test_a_settled_phase_rests():
    assert settling_rest(200e-12 + np.array([0, 0.05e-12, 0.02e-12, 0.07e-12, 0.06e-12])) < 0.2e-12


@pytest.mark.parametrize("phases", [[200e-12, 201e-12, 201.5e-12], [200e-12, float("nan"), 201e-12, 201e-12], []])
def test_short_or_garbled_input_raises(phases):
    with pytest.raises(MeasureError):
        settling_rest(phases)
