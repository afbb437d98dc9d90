import shutil
from pathlib import Path

import pytest

from lwmeas.channel import bursts, count_errors, main
from lwmeas.waves import MeasureError

CASES = Path(__file__).parent / "cases"

HIGH = 1.2
STEP = 1e-6


def build(marks, wake_pulses, ready_at=10e-6, stop=3000e-6):
    times = [index * STEP for index in range(round(stop / STEP) + 1)]
    marker = [0.0] * len(times)
    for start, end, sign in marks:
        for index in range(round(start / STEP), min(round(end / STEP), len(times))):
            marker[index] = float(sign)
    wake = [HIGH if any(a <= t < b for a, b in wake_pulses) else 0.0 for t in times]
    ready = [HIGH if t >= ready_at else 0.0 for t in times]
    return times, marker, wake, ready


MARKS = [(100e-6, 600e-6, +1), (1200e-6, 1700e-6, -1)]


def test_burst_schedule_is_read():
    times, marker, _, _ = build(MARKS, [])
    found = bursts(times, marker)
    assert [(round(a * 1e6), round(b * 1e6), s) for a, b, s in found] == [(100, 600, 1), (1200, 1700, -1)]


def test_right_decisions_count_nothing():
    assert count_errors(*build(MARKS, [(150e-6, 160e-6), (350e-6, 360e-6)]), HIGH) == 0


def test_missed_burst_counts_one():
    assert count_errors(*build(MARKS, []), HIGH) == 1


def test_wake_below_threshold_counts_one():
    pulses = [(150e-6, 160e-6), (1300e-6, 1310e-6)]
    assert count_errors(*build(MARKS, pulses), HIGH) == 1


def test_wake_in_a_gap_counts_one():
    pulses = [(150e-6, 160e-6), (900e-6, 910e-6)]
    assert count_errors(*build(MARKS, pulses), HIGH) == 1


def test_stuck_wake_counts_each_release():
    # rises in the first burst and never falls: late releases of both bursts and the end
    assert count_errors(*build(MARKS, [(150e-6, 1.0)]), HIGH) == 3


def test_ready_late_counts():
    assert count_errors(*build(MARKS, [(150e-6, 160e-6)], ready_at=200e-6), HIGH) == 1


def test_record_ending_in_a_burst_fails():
    times, marker, wake, ready = build([(100e-6, 3001e-6, +1)], [])
    with pytest.raises(MeasureError):
        count_errors(times, marker, wake, ready, HIGH)


# burst_late_short: READY from 12 us, a burst below from 50 to 55 us with no
# WAKE, a burst above from 60 to 65 us with WAKE from 61 to 62 us
def run_case(tmp_path, monkeypatch, case, table, argv):
    shutil.copy(CASES / case, tmp_path / f"{table}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", str(HIGH))
    return main(argv)


def test_main_reads_the_named_table(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, "burst_late_short.txt", "burst_late", ["--table", "burst_late"]) == 0
    assert capsys.readouterr().out.strip() == "errors = 0"


def test_main_reads_channel_by_default(tmp_path, monkeypatch, capsys):
    assert run_case(tmp_path, monkeypatch, "burst_late_short.txt", "channel", []) == 0
    assert capsys.readouterr().out.strip() == "errors = 0"


def test_main_fails_without_its_table(tmp_path, monkeypatch):
    assert run_case(tmp_path, monkeypatch, "burst_late_short.txt", "channel", ["--table", "burst_late"]) == 1


def test_main_fails_without_a_marker(tmp_path, monkeypatch):
    assert run_case(tmp_path, monkeypatch, "tone_short.txt", "burst_late", ["--table", "burst_late"]) == 1
