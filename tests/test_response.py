import math

import pytest

from lwmeas.response import gain_and_corner
from lwmeas.waves import MeasureError


def high_pass(gain, corner):
    frequencies = [10 ** (index / 50) for index in range(-50, 251)]
    response = [-gain * (1j * f / corner) / (1 + 1j * f / corner) for f in frequencies]
    return frequencies, response


def test_gain_and_corner_of_a_first_order_high_pass():
    gain, corner = gain_and_corner(*high_pass(100, 10))
    assert gain == pytest.approx(40, abs=0.01)
    assert corner == pytest.approx(10, rel=0.02)


def test_half_gain_reads_six_db_lower():
    gain, corner = gain_and_corner(*high_pass(50, 2))
    assert gain == pytest.approx(20 * math.log10(50), abs=0.01)
    assert corner == pytest.approx(2, rel=0.02)


def test_corner_outside_the_sweep_fails():
    frequencies, response = high_pass(100, 0.001)
    with pytest.raises(MeasureError):
        gain_and_corner(frequencies, response)
