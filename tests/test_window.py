import shutil
from pathlib import Path

import pytest

from lwmeas.waves import MeasureError
from lwmeas.window import check_bursts_after, edges_between, fast_window, main

CASES = Path(__file__).parent / "cases"
HIGH = 1.2
HALF = HIGH / 2


def seen(edge):
    """Time point at which the logic sees rising clock edge number `edge`:
    the edges lie at 0.5 us + k us and the points at 0.1 us + n 0.25 us."""
    return 0.6e-6 + edge * 1e-6


def record(stop, release, fall, det_pulses=(), step=0.25e-6):
    # each output changes 2 ns after the point that saw its clock edge,
    # and gets points of its own there, as the bridges give it in ngspice
    events = [release, fall] + [time for pulse in det_pulses for time in pulse]
    grid = {round(0.1e-6 + index * step, 12) for index in range(int((stop - 0.1e-6) / step) + 1)}
    times = sorted(grid | {round(time + shift, 12) for time in events for shift in (0, 1e-9) if time < stop})
    clock = [HIGH if (time - 0.5e-6) % 1e-6 < 0.5e-6 else 0.0 for time in times]
    reset = [HIGH if time <= release else 0.0 for time in times]
    fast = [HIGH if 1.6e-6 <= time <= fall else 0.0 for time in times]
    det = [HIGH if any(begin < time <= end for begin, end in det_pulses) else 0.0 for time in times]
    return times, clock, reset, fast, det


def test_window_from_the_release():
    window = fast_window(*record(60e-6, seen(3) + 2e-9, seen(43) + 2e-9), HALF)
    assert window.clocks == 40
    assert window.start == pytest.approx(seen(3) + 2e-9, abs=2e-9)
    assert window.fall == pytest.approx(seen(43) + 2e-9, abs=2e-9)


def test_rising_edges_are_counted():
    # a fall after edge 43's falling half: 40 rising edges but 41 falling ones
    window = fast_window(*record(60e-6, seen(3) + 2e-9, seen(43) + 0.5e-6 + 2e-9), HALF)
    assert window.clocks == 40


def test_window_from_the_last_clock_with_det_high():
    # DET seen high at the points of edges 10 and 11: the count starts at 11
    pulses = [(seen(10) - 0.3e-6, seen(11) + 0.7e-6)]
    window = fast_window(*record(70e-6, seen(3) + 2e-9, seen(53) + 2e-9, pulses), HALF)
    assert window.start == pytest.approx(seen(11))
    assert window.clocks == 42


@pytest.mark.parametrize("pulses, last", [
    ([(seen(10) - 0.3e-6, seen(12) + 0.2e-6), (seen(20) - 0.3e-6, seen(20) + 0.3e-6)], 20),
    ([(seen(10) - 0.3e-6, seen(10) + 0.3e-6), (seen(20) - 0.3e-6, seen(22) + 0.2e-6)], 22),
])
def test_the_last_pulse_sets_the_start_whatever_its_length(pulses, last):
    window = fast_window(*record(80e-6, seen(3) + 2e-9, seen(last + 40) + 2e-9, pulses), HALF)
    assert window.start == pytest.approx(seen(last))
    assert window.clocks == 40


def test_det_between_two_points_is_not_seen():
    pulses = [(seen(10) + 0.1e-6, seen(10) + 0.7e-6)]
    window = fast_window(*record(60e-6, seen(3) + 2e-9, seen(43) + 2e-9, pulses), HALF)
    assert window.start == pytest.approx(seen(3) + 2e-9, abs=2e-9)
    assert window.clocks == 40


def test_a_step_that_misses_the_edges_counts_short():
    # points every 1 us see the clock at one phase, so the logic saw no edge
    window = fast_window(*record(60e-6, 3.2e-6, 43.2e-6, step=1e-6), HALF)
    assert window.clocks == 0


def test_no_release_fails():
    times, clock, reset, fast, det = record(60e-6, seen(3) + 2e-9, seen(43) + 2e-9)
    with pytest.raises(MeasureError):
        fast_window(times, clock, [HIGH] * len(times), fast, det, HALF)


def test_fast_that_never_falls_fails():
    with pytest.raises(MeasureError):
        fast_window(*record(60e-6, seen(3) + 2e-9, 70e-6), HALF)


def test_fast_low_at_the_release_fails():
    times, clock, reset, fast, det = record(60e-6, seen(3) + 2e-9, seen(43) + 2e-9)
    with pytest.raises(MeasureError):
        fast_window(times, clock, reset, [0.0] * len(times), det, HALF)


def test_reset_closing_inside_the_window_fails():
    times, clock, reset, fast, det = record(60e-6, seen(3) + 2e-9, seen(43) + 2e-9)
    reset = [HIGH if seen(20) < time < seen(21) else value for time, value in zip(times, reset)]
    with pytest.raises(MeasureError):
        fast_window(times, clock, reset, fast, det, HALF)


def test_unequal_vectors_fail():
    times, clock, reset, fast, det = record(60e-6, seen(3) + 2e-9, seen(43) + 2e-9)
    with pytest.raises(MeasureError):
        fast_window(times, clock, reset, fast, det[:-1], HALF)


def test_det_edges_after_the_window():
    times = [index / 1e6 for index in range(101)]
    det = [HIGH if 60e-6 < time < 65e-6 or 90e-6 < time else 0.0 for time in times]
    assert edges_between(times, det, HALF, 50e-6, 100e-6) == 3
    assert edges_between(times, det, HALF, 70e-6, 100e-6) == 1
    assert edges_between(times, det, HALF, 50e-6, 80e-6) == 2
    with pytest.raises(MeasureError):
        edges_between(times, det, HALF, 50e-6, 101e-6)


def test_bursts_inside_the_window_fail():
    times = [index / 1e6 for index in range(101)]
    marker = [-1.0 if 50e-6 <= time < 60e-6 else 1.0 if 70e-6 <= time < 80e-6 else 0.0 for time in times]
    check_bursts_after(times, marker, 45e-6)
    with pytest.raises(MeasureError):
        check_bursts_after(times, marker, 55e-6)
    with pytest.raises(MeasureError):
        check_bursts_after(times, [0.0] * len(times), 45e-6)


def run_main(tmp_path, monkeypatch, case, table, *options):
    shutil.copy(CASES / case, tmp_path / f"{table}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", str(HIGH))
    return main(["--table", table, *options])


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def test_main_on_a_tone_record(tmp_path, monkeypatch, capsys):
    # tone_short: release after edge 5, DET seen high up to edge 8, FAST falls
    # 40 edges later, quiet after it
    assert run_main(tmp_path, monkeypatch, "tone_short.txt", "tone", "--det-after-us", "20") == 0
    assert printed(capsys) == {"fast_clocks": "40", "det_edges_after": "0"}


def test_main_counts_det_after_the_window(tmp_path, monkeypatch, capsys):
    # tone_late_det: the same with one DET pulse 10 us after FAST falls
    assert run_main(tmp_path, monkeypatch, "tone_late_det.txt", "tone", "--det-after-us", "20") == 0
    assert printed(capsys) == {"fast_clocks": "40", "det_edges_after": "2"}


def test_main_fails_when_the_record_stops_early(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "tone_short.txt", "tone", "--det-after-us", "40") == 1


def test_main_on_late_bursts(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "burst_late_short.txt", "burst_late", "--bursts-after") == 0
    assert printed(capsys) == {"fast_clocks": "40"}


def test_main_fails_on_bursts_inside_the_window(tmp_path, monkeypatch):
    # the tone record has no marker, and a burst record whose window is read
    # as the tone's would start inside it
    assert run_main(tmp_path, monkeypatch, "tone_short.txt", "tone", "--bursts-after") == 1


def test_main_fails_on_a_garbled_table(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "tone_garbled.txt", "tone") == 1


def test_main_fails_without_its_table(tmp_path, monkeypatch):
    shutil.copy(CASES / "tone_short.txt", tmp_path / "burst_late.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", str(HIGH))
    assert main(["--table", "tone"]) == 1


def test_main_fails_without_the_core_supply(tmp_path, monkeypatch):
    shutil.copy(CASES / "tone_short.txt", tmp_path / "tone.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VCORE", raising=False)
    assert main(["--table", "tone"]) == 1
