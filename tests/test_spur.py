import numpy as np
import pytest

from aalis.measure import MeasurementError
from benches.spur import largest_gain

VTUNE = [0.55, 0.65]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gain_picks_the_steepest_band(order):
    codes = [0, 7][::order]
    frequency = np.array([[4.300e9, 4.332e9], [3.600e9, 3.618e9]])[::order]
    gain, band = largest_gain(codes, VTUNE, frequency)
    assert gain == pytest.approx(320e6, rel=1e-6)
    assert band == 0


@pytest.mark.parametrize("codes, vtune, frequency", [
    ([0, 1], [0.65, 0.55], [[4.30e9, 4.33e9], [4.2e9, 4.22e9]]),
    ([0, 1], VTUNE, [[4.30e9, 4.33e9]]),
    ([0, 1], VTUNE, [[4.30e9, np.nan], [4.2e9, 4.22e9]]),
    ([0, 1], VTUNE, [[4.30e9, 4.33e9], [4.2e9, 4.19e9]]),
    ([], VTUNE, np.zeros((0, 2))),
])
def test_largest_gain_refuses_garbled_tables(codes, vtune, frequency):
    with pytest.raises(MeasurementError):
        largest_gain(codes, vtune, frequency)
