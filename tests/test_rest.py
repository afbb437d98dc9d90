import pytest

from lwmeas.rest import main, rest_level
from lwmeas.waves import MeasureError


def record(level, vcm=1.1):
    """Output settling from 30 mV above vcm to vcm + level by 100 ms."""
    times = [index * 1e-4 for index in range(2001)]
    output = [vcm + (0.03 if t < 0.05 else level) for t in times]
    return times, output, [vcm] * len(times)


def test_level_above_and_below():
    assert rest_level(*record(0.003), 0.2, 0.01) == pytest.approx(0.003, abs=1e-6)
    assert rest_level(*record(-0.006), 0.2, 0.01) == pytest.approx(-0.006, abs=1e-6)


def test_reference_is_subtracted_not_added():
    times, output, reference = record(0.002, vcm=0.9)
    assert rest_level(times, output, reference, 0.2, 0.01) == pytest.approx(0.002, abs=1e-6)


def test_window_outside_the_record_fails():
    with pytest.raises(MeasureError):
        rest_level(*record(0.003), 0.3, 0.01)


def test_unequal_vectors_fail():
    times, output, reference = record(0.003)
    with pytest.raises(MeasureError):
        rest_level(times, output, reference[:-1], 0.2, 0.01)


def write(folder, times, output, reference):
    with open(folder / "rest.txt", "w") as handle:
        handle.write("time v(xdut.xafe.out) v(vcm)\n")
        for row in zip(times, output, reference):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_main_prints_millivolts(tmp_path, monkeypatch, capsys):
    write(tmp_path, *record(-0.0025))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--at-ms", "200", "--window-ms", "10"]) == 0
    assert capsys.readouterr().out.strip() == "rest_mv = -2.5"


def test_main_fails_on_a_garbled_table(tmp_path, monkeypatch):
    (tmp_path / "rest.txt").write_text("time v(xdut.xafe.out) v(vcm)\n0 1.1 1.1\n1e-4 x 1.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--at-ms", "0.1", "--window-ms", "0.05"]) == 1
