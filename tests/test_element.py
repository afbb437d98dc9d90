import math

import pytest

from lwmeas.element import element_figures, joined_sweeps
from lwmeas.waves import MeasureError


def element(sourced, sunk, two_n_ut, offset, step=0.005, span=0.3):
    drive = [round(-span + index * step, 9) for index in range(int(round(2 * span / step)) + 1)]
    current = []
    for v in drive:
        shape = math.tanh((v - offset) / two_n_ut)
        current.append(sourced * shape if shape > 0 else sunk * shape)
    return drive, current


def test_limits_ratio_and_slope_of_a_known_element():
    result = element_figures(*element(1.1e-12, 1.0e-12, 0.07, 0.0))
    assert result["sourced"] == pytest.approx(1.1e-12, rel=1e-3)
    assert result["sunk"] == pytest.approx(1.0e-12, rel=1e-3)
    assert result["ratio"] == pytest.approx(1.1, rel=1e-3)


def test_two_n_ut_from_the_slope_at_zero():
    assert element_figures(*element(1e-12, 1e-12, 0.05, 0.0))["two_n_ut"] == pytest.approx(0.05, rel=0.01)
    assert element_figures(*element(1e-12, 1e-12, 0.1, 0.0))["two_n_ut"] == pytest.approx(0.1, rel=0.01)


def test_a_swapped_ratio_reads_below_one():
    result = element_figures(*element(1.0e-12, 1.1e-12, 0.07, 0.0))
    assert result["ratio"] == pytest.approx(1 / 1.1, rel=1e-3)


def test_offset_keeps_its_sign():
    assert element_figures(*element(1e-12, 1e-12, 0.08, 0.003))["offset"] == pytest.approx(0.003, abs=1e-4)
    assert element_figures(*element(1e-12, 1e-12, 0.08, -0.003))["offset"] == pytest.approx(-0.003, abs=1e-4)


def test_short_sweep_fails():
    with pytest.raises(MeasureError):
        element_figures(*element(1e-12, 1e-12, 0.07, 0.0, span=0.2))


def test_current_of_the_wrong_sign_fails():
    drive, current = element(1e-12, 1e-12, 0.07, 0.0)
    with pytest.raises(MeasureError):
        element_figures(drive, [-value for value in current])


def test_falling_drive_fails():
    drive, current = element(1e-12, 1e-12, 0.07, 0.0)
    with pytest.raises(MeasureError):
        element_figures(drive[::-1], current[::-1])


def test_two_sweeps_from_zero_join_into_one():
    drive, current = element(1.1e-12, 1.0e-12, 0.07, 0.0)
    middle = drive.index(0.0)
    down = {"v-sweep": drive[middle::-1], "sourced": current[middle::-1]}
    up = {"v-sweep": drive[middle:], "sourced": current[middle:]}
    joined = joined_sweeps(down, up)
    assert joined == (drive, current)


def test_sweep_not_starting_at_zero_fails():
    drive, current = element(1e-12, 1e-12, 0.07, 0.0)
    down = {"v-sweep": drive[::-1], "sourced": current[::-1]}
    up = {"v-sweep": drive, "sourced": current}
    with pytest.raises(MeasureError):
        joined_sweeps(down, up)


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        joined_sweeps({"v-sweep": [0.0]}, {"v-sweep": [0.0], "sourced": [0.0]})
