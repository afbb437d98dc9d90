import math

import pytest

from lwmeas.response import gain_at, high_pass_corner
from lwmeas.waves import MeasureError


def band_pass(gain, low, high):
    frequencies = [10 ** (index / 50) for index in range(-25, 301)]
    response = [-gain * (1j * f / low) / (1 + 1j * f / low) / (1 + 1j * f / high)
                for f in frequencies]
    return frequencies, response


def test_gain_of_a_band_pass_at_1k():
    gain = gain_at(*band_pass(100, 10, 1e6))
    assert gain == pytest.approx(40, abs=0.01)


def test_half_gain_reads_six_db_lower():
    gain = gain_at(*band_pass(50, 10, 1e6))
    assert gain == pytest.approx(20 * math.log10(50), abs=0.01)


def test_roll_off_at_1k_is_seen():
    # upper corner at 1 kHz: 3 dB down
    gain = gain_at(*band_pass(100, 1, 1e3))
    assert gain == pytest.approx(40 - 3.01, abs=0.05)


def test_frequency_outside_the_sweep_fails():
    frequencies, response = band_pass(100, 10, 1e6)
    above = [index for index, f in enumerate(frequencies) if f > 2e3]
    with pytest.raises(MeasureError):
        gain_at(frequencies[above[0]:], response[above[0]:])


def test_corner_of_a_known_high_pass():
    assert high_pass_corner(*band_pass(100, 12, 1e6)) == pytest.approx(12, rel=0.01)


def test_corner_twice_as_high_reads_twice_as_high():
    low = high_pass_corner(*band_pass(100, 12, 1e6))
    high = high_pass_corner(*band_pass(100, 24, 1e6))
    assert high / low == pytest.approx(2, rel=0.01)


def test_corner_below_the_sweep_fails():
    with pytest.raises(MeasureError):
        high_pass_corner(*band_pass(100, 0.05, 1e6))


def test_falling_frequencies_fail():
    frequencies, response = band_pass(100, 12, 1e6)
    with pytest.raises(MeasureError):
        high_pass_corner(frequencies[::-1], response[::-1])
