import math

import pytest

from lwmeas.wake import active_current, main, residue, rises, wake_figures
from lwmeas.waves import MeasureError

REFERENCE = 1.1
HIGH = 1.2


def record(ready_at, start=20e-3, tau=5e-6, release=13e-6, stop=200e-6):
    # the output settles to REFERENCE, which the measurement finds itself
    times = [index * 0.1e-6 for index in range(int(stop / 0.1e-6) + 1)]
    enable = [HIGH if t >= 1e-6 else 0.0 for t in times]
    ready = [HIGH if t >= ready_at else 0.0 for t in times]
    output = [REFERENCE + (start * math.exp(-(t - release) / tau) if t >= release else start)
              for t in times]
    return times, enable, ready, output


def test_settling_after_ready_sets_the_time():
    # 20 mV decaying with 5 us enters the 5 mV band at 13 + 5 ln 4 us
    t_wake, error, _, reference = wake_figures(*record(ready_at=16e-6), HIGH)
    assert t_wake == pytest.approx(13e-6 + 5e-6 * math.log(4) - 1e-6, abs=0.15e-6)
    assert error == pytest.approx(20e-3 * math.exp(-3 / 5), rel=0.02)


def test_late_ready_sets_the_time():
    t_wake, error, _, reference = wake_figures(*record(ready_at=25e-6), HIGH)
    assert t_wake == pytest.approx(24e-6, abs=0.15e-6)
    assert error > 0


def test_error_sign_follows_the_output():
    times, enable, ready, output = record(ready_at=16e-6, start=-20e-3)
    _, error, _, _ = wake_figures(times, enable, ready, output, HIGH)
    assert error < 0


def test_reference_is_the_settled_level():
    _, _, _, reference = wake_figures(*record(ready_at=16e-6), HIGH)
    assert reference == pytest.approx(REFERENCE, abs=1e-6)


def test_slow_output_sets_a_late_time():
    # a 60 us settling enters the band long after ready
    t_wake, _, _, _ = wake_figures(*record(ready_at=16e-6, tau=60e-6), HIGH)
    assert t_wake > 60e-6


def test_ready_falling_in_the_watch_fails():
    times, enable, ready, output = record(ready_at=16e-6)
    ready = [0.0 if t > 50e-6 else value for t, value in zip(times, ready)]
    with pytest.raises(MeasureError):
        wake_figures(times, enable, ready, output, HIGH)


def test_ready_missing_fails():
    times, enable, _, output = record(ready_at=16e-6)
    with pytest.raises(MeasureError):
        wake_figures(times, enable, [0.0] * len(times), output, HIGH)


def test_mean_current_of_a_step():
    times = [0.0, 1.0, 1.0 + 1e-9, 3.0]
    currents = [1.0, 1.0, 3.0, 3.0]
    assert active_current(times, currents, 0.0, 2.0) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(MeasureError):
        active_current(times, currents, 2.0, 4.0)


def test_second_wake_up_is_judged():
    # ready rises, falls in a dip and rises again at 60 us; the output is
    # pulled 30 mV off during the dip and settles with 5 us afterwards
    times = [index * 0.1e-6 for index in range(3001)]
    enable = [HIGH if t >= 1e-6 else 0.0 for t in times]
    ready = [HIGH if 16e-6 <= t < 40e-6 or t >= 60e-6 else 0.0 for t in times]
    output = [REFERENCE + (30e-3 if 40e-6 <= t < 57e-6 else
                           30e-3 * math.exp(-(t - 57e-6) / 5e-6) if t >= 57e-6 else 0.0)
              for t in times]
    t_wake, error, ready_at, _ = wake_figures(times, enable, ready, output, HIGH)
    assert ready_at == pytest.approx(60e-6, abs=0.15e-6)
    assert error == pytest.approx(30e-3 * math.exp(-3 / 5), rel=0.02)
    assert t_wake == pytest.approx(57e-6 + 5e-6 * math.log(6) - 1e-6, abs=0.15e-6)


def test_rises_are_counted():
    times = [0, 1, 2, 3, 4, 5]
    assert rises(times, [0, 1.2, 0, 1.2, 1.2, 0], HIGH) == 2
    assert rises(times, [0] * 6, HIGH) == 0
    with pytest.raises(MeasureError):
        rises(times, [0] * 5, HIGH)


def released(steps, stop=200e-6):
    """Reset high, falling at each (time, step) given; the output steps there and then holds."""
    times = [index * 0.1e-6 for index in range(int(stop / 0.1e-6) + 1)]
    reset, output = [], []
    for t in times:
        level, closed = REFERENCE, True
        for at, step in steps:
            closed = t < at
            if t >= at:
                level = REFERENCE + step
        reset.append(HIGH if closed else 0.0)
        output.append(level)
    return times, reset, output


def test_residue_of_a_release_step():
    assert residue(*released([(33e-6, 4.2e-3)]), HIGH) == pytest.approx(4.2e-3, abs=1e-9)
    assert residue(*released([(33e-6, -6.3e-3)]), HIGH) == pytest.approx(-6.3e-3, abs=1e-9)


def test_residue_is_read_60_us_after_the_release():
    times, reset, output = released([(33e-6, 4.2e-3)])
    # the output decays by half within the first 60 us
    decayed = [o - 2.1e-3 * min(1.0, max(0.0, (t - 33e-6) / 60e-6)) for t, o in zip(times, output)]
    assert residue(times, reset, decayed, HIGH) == pytest.approx(2.1e-3, abs=1e-8)


def test_residue_of_the_last_release():
    # the channel wakes twice, as in the vdd dip; either order of the two steps
    times, reset, output = released([(33e-6, 4.0e-3)], stop=300e-6)
    second = [HIGH if 100e-6 <= t < 140e-6 else value for t, value in zip(times, reset)]
    later = [o + (-7.0e-3 if t >= 140e-6 else 0.0) for t, o in zip(times, output)]
    assert residue(times, second, later, HIGH) == pytest.approx(-7.0e-3, abs=1e-9)
    times, reset, output = released([(33e-6, -7.0e-3)], stop=300e-6)
    later = [o + (4.0e-3 if t >= 140e-6 else 0.0) for t, o in zip(times, output)]
    assert residue(times, second, later, HIGH) == pytest.approx(4.0e-3, abs=1e-9)


def test_residue_without_a_release_or_its_60_us_fails():
    times, reset, output = released([(33e-6, 4.2e-3)], stop=80e-6)
    with pytest.raises(MeasureError):
        residue(times, reset, output, HIGH)
    with pytest.raises(MeasureError):
        residue(times, [HIGH] * len(times), output, HIGH)
    with pytest.raises(MeasureError):
        residue(times, reset[:-1], output, HIGH)


def test_main_prints_the_residue(tmp_path, monkeypatch, capsys):
    times, enable, ready, output = record(ready_at=39e-6, release=33e-6, stop=260e-6)
    reset = [HIGH if t < 33e-6 else 0.0 for t in times]
    with open(tmp_path / "wake.txt", "w") as handle:
        handle.write("time v(en) v(ready) v(xdut.amp_rst) v(xdut.xafe.out) i(vdd)\n")
        for row in zip(times, enable, ready, reset, output):
            handle.write(" ".join(f"{value:.10e}" for value in row) + " -1.3e-04\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--vcore", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 20 mV decaying with 5 us: about 0.1 uV is left 60 us after the release
    assert float(printed["residue_mv"]) == pytest.approx(-20.0, abs=1e-3)
    assert float(printed["idd_active_ua"]) == pytest.approx(130, rel=1e-6)


def test_main_fails_without_the_reset(tmp_path, monkeypatch):
    times, enable, ready, output = record(ready_at=39e-6, release=33e-6, stop=260e-6)
    with open(tmp_path / "wake.txt", "w") as handle:
        handle.write("time v(en) v(ready) v(xdut.xafe.out) i(vdd)\n")
        for row in zip(times, enable, ready, output):
            handle.write(" ".join(f"{value:.10e}" for value in row) + " -1.3e-04\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--vcore", "1.2"]) == 1
