import shutil
from pathlib import Path

import pytest

from lwmeas.offset import gain, main, offset, trips
from lwmeas.waves import MeasureError

CASES = Path(__file__).parent / "cases"
HIGH = 1.2
THRESHOLD = 0.04
STEP_AT, RAMP_AT, TURN_AT = 10e-6, 110e-6, 390e-6


def record(gain=100.0, rest=1e-3, rise_above=3e-3, fall_below=2e-3, step=1e-4, rate=2.6,
           end=600e-6):
    """Comparator with hysteresis about the threshold, output and threshold against VCM."""
    times = [index * 0.1e-6 for index in range(int(end / 0.1e-6) + 1)]
    source, output, detect = [], [], []
    state = False
    for t in times:
        s = 0.8
        if t >= STEP_AT:
            s += step
        if t >= RAMP_AT:
            s -= rate * (min(t, TURN_AT) - RAMP_AT)
        if t >= TURN_AT:
            s += rate * (t - TURN_AT)
        out = rest - gain * (s - 0.8)
        if not state and out >= THRESHOLD + rise_above:
            state = True
        elif state and out <= THRESHOLD - fall_below:
            state = False
        source.append(s)
        output.append(out)
        detect.append(HIGH if state else 0.0)
    return times, source, output, detect, [THRESHOLD] * len(times)


def measure(*args, **kwargs):
    return offset(*record(*args, **kwargs), HIGH, STEP_AT, RAMP_AT, TURN_AT)


def test_known_offset_gain_rest_and_margin():
    vos, stage_gain, rest, margin = measure()
    assert stage_gain == pytest.approx(100, rel=1e-3)
    assert rest == pytest.approx(1e-3, abs=1e-9)
    # ((43 - 1) - 40) mV at a gain of 100
    assert vos == pytest.approx(0.02e-3, abs=0.2e-6)
    # 20 - (40 - 38) - 1 mV
    assert margin == pytest.approx(17e-3, abs=0.03e-3)


def test_offset_below_the_threshold_is_negative():
    vos, _, _, _ = measure(rise_above=-2e-3)
    assert vos == pytest.approx(-0.03e-3, abs=0.2e-6)


def test_gain_scales_the_offset():
    vos, stage_gain, _, _ = measure(gain=50.0, rate=5.2)
    assert stage_gain == pytest.approx(50, rel=1e-3)
    assert vos == pytest.approx(0.04e-3, abs=0.4e-6)


def test_rest_above_vcm_takes_from_the_margin():
    _, _, _, above = measure(rest=3e-3)
    _, _, _, below = measure(rest=-3e-3)
    assert above == pytest.approx(15e-3, abs=0.03e-3)
    assert below == pytest.approx(21e-3, abs=0.03e-3)


def test_margin_follows_the_falling_trip_not_the_rising_one():
    _, _, _, wide = measure(fall_below=6e-3)
    _, _, _, late = measure(rise_above=8e-3)
    assert wide == pytest.approx(13e-3, abs=0.03e-3)
    assert late == pytest.approx(17e-3, abs=0.03e-3)


def test_margin_is_referred_to_the_reference_threshold():
    vos, stage_gain, rest, margin = offset(*record(), HIGH, STEP_AT, RAMP_AT, TURN_AT,
                                           reference=0.04)
    assert margin == pytest.approx(37e-3, abs=0.03e-3)


def test_gain_is_read_just_before_the_ramp():
    times, source, output, _, _ = record()
    # the step settles with 17 us; 99 us after it 0.3 % is still missing
    settling = [o + 1e-2 * 2.718281828 ** (-(t - STEP_AT) / 17e-6) if t >= STEP_AT else o
                for t, o in zip(times, output)]
    assert gain(times, source, settling, STEP_AT, RAMP_AT) == pytest.approx(99.7, abs=0.05)
    with pytest.raises(MeasureError):
        gain(times, source, output, STEP_AT, STEP_AT + 5e-6)


def test_missing_step_fails():
    with pytest.raises(MeasureError):
        measure(step=0.0)


def test_det_that_never_rises_fails():
    times, source, output, _, threshold = record()
    with pytest.raises(MeasureError):
        offset(times, source, output, [0.0] * len(times), threshold, HIGH, STEP_AT, RAMP_AT,
               TURN_AT)


def test_det_that_never_falls_fails():
    times, source, output, detect, threshold = record()
    held = [HIGH if value > HIGH / 2 or t > TURN_AT else value for t, value in zip(times, detect)]
    with pytest.raises(MeasureError):
        offset(times, source, output, held, threshold, HIGH, STEP_AT, RAMP_AT, TURN_AT)


def test_det_high_before_the_ramp_fails():
    times, source, output, detect, threshold = record()
    early = [HIGH if 50e-6 < t < 60e-6 else value for t, value in zip(times, detect)]
    with pytest.raises(MeasureError):
        offset(times, source, output, early, threshold, HIGH, STEP_AT, RAMP_AT, TURN_AT)


def test_det_that_falls_before_the_turn_fails():
    times, _, _, detect, _ = record()
    chatter = [0.0 if 350e-6 < t < 352e-6 else value for t, value in zip(times, detect)]
    assert trips(times, detect, HIGH, RAMP_AT, TURN_AT)[1] > TURN_AT
    with pytest.raises(MeasureError):
        trips(times, chatter, HIGH, RAMP_AT, TURN_AT)


def write_run(folder, log="listening_clean.log", level_case="listening_level.txt", start=None):
    times, source, output, detect, threshold = record(rest=-6.59939e-06)
    if start is not None:
        output = [value + start if t < STEP_AT else value for t, value in zip(times, output)]
    with open(folder / "offset.txt", "w") as handle:
        handle.write(" time source_level output detect threshold\n")
        for row in zip(times, source, output, detect, threshold):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    shutil.copy(CASES / level_case, folder / "operating_point.txt")


ARGS = ["--step-us", "10", "--ramp-us", "110", "--turn-us", "390"]


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCORE", str(HIGH))
    return tmp_path


def test_main_prints_the_figures(run_folder, capsys):
    write_run(run_folder)
    assert main(ARGS) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vos_in_mv"]) == pytest.approx(0.030066, abs=0.2e-3)
    assert float(figures["release_margin_mv"]) == pytest.approx(18.0, abs=0.03)


def test_main_fails_on_the_transient_fallback(run_folder):
    write_run(run_folder, log="listening_fallback.log")
    assert main(ARGS) == 1


def test_main_fails_without_a_log(run_folder):
    write_run(run_folder, log=None)
    assert main(ARGS) == 1


def test_main_fails_when_the_record_misses_the_operating_point(run_folder):
    write_run(run_folder, start=0.3e-3)
    assert main(ARGS) == 1


def test_main_fails_on_a_garbled_table(run_folder):
    write_run(run_folder)
    lines = (run_folder / "offset.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    (run_folder / "offset.txt").write_text("\n".join(lines) + "\n")
    assert main(ARGS) == 1
