import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lwmeas import chatter
from lwmeas.chatter import decisions, ramps, trips
from lwmeas.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
HIGH = 1.2
STEP = 1e-6
SPAN = 0.015
VCM = 1.1
THRESHOLD = 0.04


def triangle(periods=(1e-3, 3e-3, 10e-3)):
    """Times and a triangle starting at its trough, one period after another."""
    times, signal = [], []
    start = 0.0
    for period in periods:
        count = int(round(period / STEP))
        for index in range(count):
            phase = index / count
            times.append(start + index * STEP)
            signal.append(THRESHOLD + SPAN * (4 * phase - 1 if phase < 0.5 else 3 - 4 * phase))
        start += period
    times.append(start)
    signal.append(THRESHOLD - SPAN)
    return times, signal


def square(times, signal, up=0.002, down=-0.002):
    """DET of an ideal comparator with its trips at up and down from the threshold."""
    detect, state = [], 0.0
    for value in signal:
        if value - THRESHOLD > up:
            state = HIGH
        elif value - THRESHOLD < down:
            state = 0.0
        detect.append(state)
    return detect


def counted(times, signal, detect):
    extra, first = decisions(times, signal, detect, HIGH)
    return extra, len(first)


def with_pulse(times, detect, start, stop, level):
    return [level if start <= t < stop else value for t, value in zip(times, detect)]


def test_clean_square_gives_none():
    times, signal = triangle()
    assert counted(times, signal, square(times, signal)) == (0, 6)


def test_ramps_follow_the_turning_points():
    times, signal = triangle()
    found = ramps(times, signal, SPAN / 2)
    assert [direction for _, _, direction in found] == [1, -1, 1, -1, 1, -1]
    assert [stop for _, stop, _ in found] == pytest.approx([0.5e-3, 1e-3, 2.5e-3, 4e-3, 9e-3, 14e-3], abs=STEP)


def test_double_rise_counts_two():
    times, signal = triangle()
    detect = with_pulse(times, square(times, signal), 7.00e-3, 7.02e-3, 0.0)
    assert counted(times, signal, detect) == (2, 6)


def test_double_fall_counts_two():
    times, signal = triangle()
    detect = with_pulse(times, square(times, signal), 12.00e-3, 12.02e-3, HIGH)
    assert counted(times, signal, detect) == (2, 6)


def test_two_glitches_count_four():
    times, signal = triangle()
    detect = with_pulse(times, square(times, signal), 7.00e-3, 7.02e-3, 0.0)
    detect = with_pulse(times, detect, 0.80e-3, 0.81e-3, HIGH)
    assert counted(times, signal, detect) == (4, 6)


def test_trips_of_an_uneven_hysteresis():
    times, signal = triangle()
    _, first = decisions(times, signal, square(times, signal, up=0.002, down=-0.008), HIGH)
    assert [direction for _, direction in first] == [1, -1, 1, -1, 1, -1]
    rise, fall = trips(times, [value - THRESHOLD for value in signal], first)
    assert rise == pytest.approx(0.002, abs=5e-5)
    assert fall == pytest.approx(-0.008, abs=5e-5)


def test_trips_take_the_first_edge_of_a_ramp():
    times, signal = triangle()
    detect = with_pulse(times, square(times, signal), 7.00e-3, 7.02e-3, 0.0)
    _, first = decisions(times, signal, detect, HIGH)
    rise, _ = trips(times, [value - THRESHOLD for value in signal], first)
    assert rise == pytest.approx(0.002, abs=5e-5)


def test_trips_need_both_ramps():
    with pytest.raises(MeasureError):
        trips([0.0, 1.0], [0.0, 1.0], [(0.5, 1)])


def test_glitch_below_half_supply_is_no_edge():
    times, signal = triangle()
    detect = with_pulse(times, square(times, signal), 7.00e-3, 7.02e-3, 0.7 * HIGH)
    assert counted(times, signal, detect) == (0, 6)


def test_inverted_detect_fails():
    times, signal = triangle()
    detect = [HIGH - value for value in square(times, signal)]
    with pytest.raises(MeasureError, match="rising ramp"):
        decisions(times, signal, detect, HIGH)


def test_rise_on_the_falling_ramp_fails():
    times, signal = triangle()
    detect = with_pulse(times, square(times, signal), 0.0, 0.6e-3, 0.0)
    with pytest.raises(MeasureError, match="ramp from 0.000 ms"):
        decisions(times, signal, detect, HIGH)


def test_missed_crossing_fails():
    times, signal = triangle()
    detect = square(times, signal, up=0.02)
    with pytest.raises(MeasureError):
        decisions(times, signal, detect, HIGH)


def test_still_signal_fails():
    times = [index * STEP for index in range(100)]
    with pytest.raises(MeasureError):
        decisions(times, [0.0] * 100, [0.0] * 100, HIGH)


def test_unequal_vectors_fail():
    times, signal = triangle()
    with pytest.raises(MeasureError):
        decisions(times, signal, square(times, signal)[:-1], HIGH)


def write_record(path, times, signal, detect):
    with open(path, "w") as handle:
        handle.write("time signal v(out) v(vth) v(det)\n")
        for t, value, level in zip(times, signal, detect):
            handle.write(f"{t:.9e} {value:.6e} {VCM + value:.6e} {VCM + THRESHOLD:.6e} {level:.6e}\n")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    times, signal = triangle()
    detect = with_pulse(times, square(times, signal), 7.00e-3, 7.02e-3, 0.0)
    write_record(tmp_path / "chatter.txt", times, signal, detect)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", str(HIGH))
    assert chatter.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["extra_edges"] == "2"
    assert printed["crossings"] == "6"
    assert float(printed["rise_mv"]) == pytest.approx(2.0, abs=0.05)
    assert float(printed["fall_mv"]) == pytest.approx(-2.0, abs=0.05)
    assert float(printed["hysteresis_mv"]) == pytest.approx(4.0, abs=0.1)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", str(HIGH))
    assert chatter.main([]) == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    times, signal = triangle()
    write_record(tmp_path / "chatter.txt", times, signal, square(times, signal))
    with open(tmp_path / "chatter.txt", "a") as handle:
        handle.write("0.0141 nan 1.1 1.14 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", str(HIGH))
    assert chatter.main([]) == 1


def test_record_without_det_fails(tmp_path, monkeypatch):
    times, signal = triangle()
    with open(tmp_path / "chatter.txt", "w") as handle:
        handle.write("time signal\n")
        handle.writelines(f"{t:.9e} {value:.6e}\n" for t, value in zip(times, signal))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", str(HIGH))
    assert chatter.main([]) == 1


def generator():
    spec = importlib.util.spec_from_file_location("chatter_noise", ROOT / "benches" / "chatter_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_noise_record_is_the_generated_one():
    noise = generator()
    assert (ROOT / "benches" / "chatter_noise.spice").read_text() == noise.netlist(noise.record())


def test_noise_record_is_one_millivolt_in_band():
    noise = generator()
    samples = noise.record()
    fine = 16
    times = np.arange((samples.size - 1) * fine + 1) / (noise.RATE * fine)
    record = np.interp(times, np.arange(samples.size) / noise.RATE, samples)
    spectrum = np.fft.rfft(record)
    frequencies = np.fft.rfftfreq(record.size, 1 / (noise.RATE * fine))
    band = (frequencies >= 100) & (frequencies <= 20e3)
    assert np.sqrt(2 * np.sum(np.abs(spectrum[band]) ** 2)) / record.size == pytest.approx(1e-3, rel=0.02)
    assert np.sqrt(np.mean(record ** 2)) == pytest.approx(1e-3, rel=0.03)


def test_noise_record_spans_the_bench():
    deck = (ROOT / "benches" / "chatter.sp").read_text()
    assert f"tran 5u {generator().SECONDS * 1e3:.0f}m" in deck
