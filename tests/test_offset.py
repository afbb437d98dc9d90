import pytest

from lwmeas.offset import offset, residue
from lwmeas.waves import MeasureError

HIGH = 1.2
REST = 1.1
THRESHOLD = 0.04


def record(gain=100.0, trip_above=0.042, step=1e-3, ramp_rate=-2.0):
    times = [index * 0.5e-6 for index in range(4001)]
    source, output, detect = [], [], []
    for t in times:
        s = 0.8
        if t >= 50e-6:
            s += step
        if t >= 100e-6:
            s += ramp_rate * (t - 100e-6)
        source.append(s)
        out = REST - gain * (s - 0.8)
        output.append(out)
        detect.append(HIGH if out - REST >= trip_above else 0.0)
    return times, source, output, detect


def test_known_offset_and_gain():
    vos, gain = offset(*record(), THRESHOLD, HIGH, 50e-6, 100e-6)
    assert gain == pytest.approx(100, rel=1e-3)
    assert vos == pytest.approx(0.002 / 100, abs=1e-6)


def test_trip_below_threshold_is_negative():
    vos, _ = offset(*record(trip_above=0.036), THRESHOLD, HIGH, 50e-6, 100e-6)
    assert vos == pytest.approx(-0.004 / 100, abs=1e-6)


def test_gain_scales_the_offset():
    vos_low, _ = offset(*record(gain=50.0), THRESHOLD, HIGH, 50e-6, 100e-6)
    assert vos_low == pytest.approx(0.002 / 50, abs=1e-6)


def test_no_detection_fails():
    times, source, output, _ = record()
    with pytest.raises(MeasureError):
        offset(times, source, output, [0.0] * len(times), THRESHOLD, HIGH, 50e-6, 100e-6)


def test_missing_step_fails():
    times, source, output, detect = record(step=0.0)
    with pytest.raises(MeasureError):
        offset(times, source, output, detect, THRESHOLD, HIGH, 50e-6, 100e-6)


def test_residue_of_a_release_step():
    times = [index * 1e-6 for index in range(101)]
    output = [1.05 if t < 40e-6 else 1.0542 for t in times]
    assert residue(times, output, 40e-6, 100e-6) == pytest.approx(0.0042, abs=1e-9)
    output = [1.05 if t < 40e-6 else 1.0458 for t in times]
    assert residue(times, output, 40e-6, 100e-6) == pytest.approx(-0.0042, abs=1e-9)
    with pytest.raises(MeasureError):
        residue(times, output, 100e-6, 40e-6)
