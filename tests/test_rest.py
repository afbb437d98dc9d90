import shutil
from pathlib import Path

import pytest

from lwmeas.rest import (at_level, final_level, listen_time, main, read_level,
                         true_operating_point)
from lwmeas.waves import MeasureError

CASES = Path(__file__).parent / "cases"
HIGH = 1.2
LEVEL = -6.59939e-06


def test_clean_log_passes():
    true_operating_point(CASES / "listening_clean.log")


def test_transient_fallback_fails():
    with pytest.raises(MeasureError, match="transient fallback"):
        true_operating_point(CASES / "listening_fallback.log")


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        true_operating_point(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(MeasureError):
        true_operating_point(tmp_path / "run.log")


def test_level_is_read(tmp_path):
    assert read_level(CASES / "listening_level.txt") == pytest.approx(LEVEL, rel=1e-9)
    (tmp_path / "level.txt").write_text("rest_level = 2.5e-03\n")
    assert read_level(tmp_path / "level.txt") == pytest.approx(2.5e-3)


@pytest.mark.parametrize("text", ["", "rest_level = nan\n", "rest_level = x\n",
                                  "other_level = 1e-3\n"])
def test_garbled_or_missing_level_fails(tmp_path, text):
    (tmp_path / "level.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_level(tmp_path / "level.txt")
    with pytest.raises(MeasureError):
        read_level(tmp_path / "absent.txt")


def guided(level, end, settled=60e-6, stop=400e-6):
    """Output 0.5 mV off while the reset is closed, at `level` from `settled`, then to `end`."""
    times = [index * 1e-6 for index in range(int(stop / 1e-6) + 1)]
    output = [level + 0.5e-3 if t < settled else
              level + (end - level) * (t - settled) / (stop - settled) for t in times]
    return times, output


def test_level_is_read_once_the_record_is_there():
    times, output = guided(1e-3, 1.2e-3)
    assert at_level(times, output, 1e-3, 100e-6) == pytest.approx(1.0235e-3, abs=1e-7)
    times, output = guided(-1e-3, -1.01e-3)
    assert at_level(times, output, -1e-3, 62e-6) == pytest.approx(-1e-3, abs=1e-7)


def test_record_away_from_the_level_fails():
    times, output = guided(1e-3, 1e-3)
    with pytest.raises(MeasureError):
        at_level(times, output, 1e-3, 30e-6)
    with pytest.raises(MeasureError):
        at_level(times, output, 1.2e-3, 100e-6)
    with pytest.raises(MeasureError):
        at_level(times, output, 0.8e-3, 100e-6)


def test_unequal_vectors_fail():
    times, output = guided(1e-3, 1e-3)
    with pytest.raises(MeasureError):
        at_level(times, output[:-1], 1e-3, 100e-6)


def release(final, stop=60e-3, fast_end=8.232e-3):
    """Output after a release, settling to `final`; FAST high until fast_end."""
    times = [index * 50e-6 for index in range(int(stop / 50e-6) + 1)]
    output = [final + (6e-3 if t < 20e-3 else 0.0) for t in times]
    fast = [HIGH if 3e-6 <= t < fast_end else 0.0 for t in times]
    return times, output, fast


def test_final_level_is_the_mean_of_the_last_window():
    times, output, _ = release(-0.4e-3)
    assert final_level(times, output, 1e-3) == pytest.approx(-0.4e-3, abs=1e-9)
    times, output, _ = release(0.4e-3, stop=21e-3)
    assert final_level(times, output, 1e-3) == pytest.approx(0.4e-3, abs=1e-9)
    # half the window at 6.4 mV, the sample across the step trapezoidal
    assert final_level(times, output, 2e-3) == pytest.approx(3.325e-3, abs=1e-6)
    with pytest.raises(MeasureError):
        final_level(times, output, 30e-3)


def test_listen_time_runs_from_the_end_of_the_fast_window():
    times, _, fast = release(0.0)
    assert listen_time(times, fast, HIGH) == pytest.approx(60e-3 - 8.232e-3, abs=50e-6)
    times, _, fast = release(0.0, stop=5e-3)
    assert listen_time(times, fast, HIGH) == 0.0
    with pytest.raises(MeasureError):
        listen_time(times, [0.0] * len(times), HIGH)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", str(HIGH))
    shutil.copy(CASES / "listening_level.txt", tmp_path / "operating_point.txt")
    return tmp_path


def write(path, names, *columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_main_prints_the_rest_and_its_drift(run_folder, capsys):
    shutil.copy(CASES / "listening_clean.log", run_folder / "run.log")
    times, output = guided(LEVEL, LEVEL + 2e-6)
    write(run_folder / "rest.txt", ["output", "detect"], times, output, [0.0] * len(times))
    assert main(["--start-us", "100"]) == 0
    printed = figures(capsys)
    assert printed["rest_mv"] == pytest.approx(LEVEL * 1e3, rel=1e-6)
    assert printed["drift_mv"] == pytest.approx(2e-3, abs=1e-6)


def test_main_fails_on_the_transient_fallback(run_folder):
    shutil.copy(CASES / "listening_fallback.log", run_folder / "run.log")
    times, output = guided(LEVEL, LEVEL)
    write(run_folder / "rest.txt", ["output", "detect"], times, output, [0.0] * len(times))
    assert main([]) == 1


def test_main_fails_when_the_record_misses_the_operating_point(run_folder):
    shutil.copy(CASES / "listening_clean.log", run_folder / "run.log")
    times, output = guided(LEVEL + 0.3e-3, LEVEL + 0.3e-3)
    write(run_folder / "rest.txt", ["output", "detect"], times, output, [0.0] * len(times))
    assert main([]) == 1


def test_main_fails_on_a_garbled_table(run_folder):
    shutil.copy(CASES / "listening_clean.log", run_folder / "run.log")
    (run_folder / "rest.txt").write_text("time output detect\n0 1e-6 0\n1e-6 x 0\n")
    assert main([]) == 1


def test_main_judges_a_record_against_the_operating_point(run_folder, capsys):
    shutil.copy(CASES / "listening_clean.log", run_folder / "run.log")
    times, output, fast = release(LEVEL + 0.3e-3)
    write(run_folder / "record.txt", ["output", "fast"], times, output, fast)
    assert main(["--record", "record.txt", "--window-ms", "1"]) == 0
    printed = figures(capsys)
    assert printed["final_mv"] == pytest.approx(LEVEL * 1e3 + 0.3, abs=1e-6)
    assert printed["final_less_rest_mv"] == pytest.approx(0.3, abs=1e-6)
    assert printed["listen_ms"] == pytest.approx(60 - 8.232, abs=0.05)


def test_main_fails_on_a_record_without_fast(run_folder):
    shutil.copy(CASES / "listening_clean.log", run_folder / "run.log")
    times, output, _ = release(LEVEL)
    write(run_folder / "record.txt", ["output"], times, output)
    assert main(["--record", "record.txt"]) == 1
