import pytest

from lwmeas.recovery import rest_shift
from lwmeas.waves import MeasureError


def record(level_after):
    times = [index * 1e-6 for index in range(1001)]
    output = [1.05 if t < 300e-6 else 3.3 if t < 600e-6 else 1.05 + level_after for t in times]
    return times, output


def test_shift_up_and_down():
    times, output = record(0.012)
    assert rest_shift(times, output, 290e-6, 1000e-6) == pytest.approx(0.012, abs=1e-6)
    times, output = record(-0.007)
    assert rest_shift(times, output, 290e-6, 1000e-6) == pytest.approx(-0.007, abs=1e-6)


def test_swapped_windows_fail():
    times, output = record(0.012)
    with pytest.raises(MeasureError):
        rest_shift(times, output, 1000e-6, 300e-6)


def test_window_outside_the_record_fails():
    times, output = record(0.012)
    with pytest.raises(MeasureError):
        rest_shift(times, output, 290e-6, 2000e-6)
