import pytest

from lwmeas.waves import MeasureError, crossings, read_table


def test_complex_columns_fold(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b) i(v1) i(v1)\n 1e3 1 -0.5 0 2\n 1e4 0.5 0 1 1\n")
    table = read_table(path)
    assert table["v(b)"] == [complex(1, -0.5), complex(0.5, 0)]
    assert table["i(v1)"][1] == complex(1, 1)


def test_short_row_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0 1\n 1\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0 nan\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_crossing_direction():
    times = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert crossings(times, values, 1, +1) == [0.5, 2.5]
    assert crossings(times, values, 1, -1) == [1.5, 3.5]
