import math

import pytest

from lwmeas.settle import settling_time
from lwmeas.waves import MeasureError

HIGH = 3.3


def record(taus, stop=30e-6, enable_at=5e-6):
    times = [index * 0.01e-6 for index in range(round(stop / 0.01e-6) + 1)]
    enable = [HIGH if t >= enable_at else 0.0 for t in times]
    signals = [[2e-6 * (1 - math.exp(-(t - enable_at) / tau)) if t >= enable_at else 0.0
                for t in times] for tau in taus]
    return times, enable, signals


def test_single_exponential():
    # 1 % of the final value is reached after ln(100) time constants
    times, enable, signals = record([0.5e-6])
    assert settling_time(times, enable, signals, HIGH) == pytest.approx(0.5e-6 * math.log(100), abs=0.02e-6)


def test_slowest_signal_sets_the_time_in_either_order():
    times, enable, signals = record([0.5e-6, 1e-6])
    expected = 1e-6 * math.log(100)
    assert settling_time(times, enable, signals, HIGH) == pytest.approx(expected, abs=0.02e-6)
    assert settling_time(times, enable, signals[::-1], HIGH) == pytest.approx(expected, abs=0.02e-6)


def test_unsettled_signal_fails():
    times, enable, signals = record([20e-6])
    with pytest.raises(MeasureError):
        settling_time(times, enable, signals, HIGH)


def test_missing_enable_edge_fails():
    times, _, signals = record([0.5e-6])
    with pytest.raises(MeasureError):
        settling_time(times, [0.0] * len(times), signals, HIGH)
