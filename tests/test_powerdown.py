import pytest

from lwmeas.powerdown import parse_window, worst_case
from lwmeas.waves import MeasureError

TIMES = [index * 1e-6 for index in range(301)]
CURRENTS = [10e-9 if t < 100e-6 else 40e-9 if t < 200e-6 else 20e-9 for t in TIMES]


def test_worst_window_in_both_orders():
    low = ("first", 10e-6, 90e-6)
    high = ("second", 110e-6, 190e-6)
    assert worst_case(TIMES, CURRENTS, [low, high]) == (pytest.approx(40e-9), "second")
    assert worst_case(TIMES, CURRENTS, [high, low]) == (pytest.approx(40e-9), "second")


def test_window_parsing():
    assert parse_window("en_low:10:90") == ("en_low", pytest.approx(10e-6), pytest.approx(90e-6))
    with pytest.raises(MeasureError):
        parse_window("en_low:10")


def test_window_outside_the_record_fails():
    with pytest.raises(MeasureError):
        worst_case(TIMES, CURRENTS, [("late", 250e-6, 400e-6)])
