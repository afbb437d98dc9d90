import math
import shutil
from pathlib import Path

import pytest

from lwmeas.recovery import main, rest_shift
from lwmeas.waves import MeasureError

CASES = Path(__file__).parent / "cases"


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


def tone_record(offset):
    """Reset level 1.05 V up to 40 us, then a 1 kHz, 30 mV swing about
    1.05 V + offset."""
    times = [index * 1e-6 for index in range(5101)]
    output = [1.05 if t < 40e-6 else
              1.05 + offset + 0.03 * math.cos(2 * math.pi * 1e3 * (t - 40e-6)) for t in times]
    return times, output


def test_whole_cycle_window_reads_the_level_of_the_swing():
    times, output = tone_record(0.03)
    assert rest_shift(times, output, 40e-6, 5040e-6, 1e-3, 10e-6) == pytest.approx(0.03, abs=2e-4)
    times, output = tone_record(-0.02)
    assert rest_shift(times, output, 40e-6, 5040e-6, 1e-3, 10e-6) == pytest.approx(-0.02, abs=2e-4)


def test_short_window_reads_the_crest_not_the_level():
    times, output = tone_record(0.0)
    assert rest_shift(times, output, 40e-6, 5040e-6, 10e-6, 10e-6) == pytest.approx(0.03, abs=1e-3)


def write_table(folder, name, times, output):
    with open(folder / f"{name}.txt", "w") as handle:
        handle.write("time v(xdut.xafe.out)\n")
        for time, value in zip(times, output):
            handle.write(f"{time:.9e} {value:.9e}\n")


def test_main_reads_the_named_table(tmp_path, monkeypatch, capsys):
    times, output = tone_record(-0.025)
    write_table(tmp_path, "tone", times, output)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--table", "tone", "--before-us", "40", "--after-us", "5040", "--window-us", "1000", "--window-before-us", "10"]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["shift_mv", "="]
    assert float(printed[2]) == pytest.approx(-25, abs=0.2)


def test_main_fails_without_its_table(tmp_path, monkeypatch):
    times, output = tone_record(0.0)
    write_table(tmp_path, "overload", times, output)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--table", "tone", "--before-us", "40", "--after-us", "5040"]) == 1


def test_main_fails_on_a_garbled_table(tmp_path, monkeypatch):
    (tmp_path / "tone.txt").write_text("time v(xdut.xafe.out)\n0 1.05\n1e-6 garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--table", "tone", "--before-us", "0", "--after-us", "1"]) == 1


def test_reference_vector_is_read_before_the_event():
    times, output = tone_record(0.03)
    reference = [1.04] * len(times)
    assert rest_shift(times, output, 40e-6, 5040e-6, 1e-3, 10e-6, reference) == pytest.approx(0.04, abs=2e-4)
    with pytest.raises(MeasureError):
        rest_shift(times, output, 40e-6, 5040e-6, 1e-3, 10e-6, reference[:-1])


def run_case(tmp_path, monkeypatch, case, *options):
    shutil.copy(CASES / case, tmp_path / "tone.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", "1.2")
    return main(["--table", "tone", *options])


# the cases swing 30 mV at 100 kHz about VCM + 7 mV (tone_short) or VCM - 7 mV
# (tone_late_det) from the release on, and the output sits 0.5 mV above VCM
# before it; FAST falls at 48.6 us
WINDOWED = ["--window-us", "10", "--window-before-us", "1", "--after-fast-us", "20"]


@pytest.mark.parametrize("case, shift", [("tone_short.txt", 7.0), ("tone_late_det.txt", -7.0)])
def test_main_reads_after_fast_falls_against_vcm(tmp_path, monkeypatch, capsys, case, shift):
    assert run_case(tmp_path, monkeypatch, case, "--reference", "v(vcm)", *WINDOWED) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["shift_mv", "="]
    assert float(printed[2]) == pytest.approx(shift, abs=0.05)


def test_main_against_the_output_before_the_release(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, "tone_short.txt", *WINDOWED) == 0
    assert float(capsys.readouterr().out.split()[2]) == pytest.approx(6.5, abs=0.05)


def test_main_fails_when_the_record_stops_before_its_level(tmp_path, monkeypatch):
    options = ["--reference", "v(vcm)", "--window-us", "10", "--after-fast-us", "40"]
    assert run_case(tmp_path, monkeypatch, "tone_short.txt", *options) == 1


def test_main_fails_without_the_window_vectors(tmp_path, monkeypatch):
    times, output = tone_record(0.0)
    write_table(tmp_path, "tone", times, output)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", "1.2")
    assert main(["--table", "tone", "--after-fast-us", "2000"]) == 1


def test_main_fails_without_its_reference(tmp_path, monkeypatch):
    assert run_case(tmp_path, monkeypatch, "tone_short.txt", "--reference", "v(missing)", *WINDOWED) == 1


def test_main_fails_on_a_garbled_case(tmp_path, monkeypatch):
    assert run_case(tmp_path, monkeypatch, "tone_garbled.txt", *WINDOWED) == 1


@pytest.mark.parametrize("options", [
    ["--before-us", "40"],
    ["--after-us", "5040"],
    ["--before-us", "40", "--after-fast-us", "2000"],
])
def test_times_given_twice_or_half_are_refused(options):
    with pytest.raises(SystemExit):
        main(["--table", "tone", *options])
