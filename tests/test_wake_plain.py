import pytest

from lwmeas.wake_plain import deviation, main
from lwmodel.decks import compose
from lwmeas.waves import MeasureError

HIGH = 1.2
LEVEL = -0.2e-3


def record(bumps, stop=340e-6, ready_at=40e-6):
    """Output against VCM: LEVEL plus bumps, each (centre, height), 4 us wide."""
    times = [index * 0.25e-6 for index in range(int(stop / 0.25e-6) + 1)]
    enable = [HIGH if t >= 20e-6 else 0.0 for t in times]
    ready = [HIGH if t >= ready_at else 0.0 for t in times]
    output = [LEVEL + sum(height for centre, height in bumps if abs(t - centre) < 2e-6) for t in times]
    return times, enable, ready, output


def test_error_at_ready_and_largest_deviation():
    times, enable, ready, output = record([(40e-6, 1e-3), (100e-6, 3e-3)])
    t_ready, at_ready, worst = deviation(times, enable, ready, output, LEVEL, HIGH)
    assert t_ready == pytest.approx(20e-6, abs=0.3e-6)
    assert at_ready == pytest.approx(1e-3, abs=1e-9)
    assert worst == pytest.approx(3e-3, abs=1e-9)


def test_largest_deviation_keeps_its_sign_in_either_order():
    times, enable, ready, output = record([(100e-6, 3e-3), (200e-6, -6e-3)])
    assert deviation(times, enable, ready, output, LEVEL, HIGH)[2] == pytest.approx(-6e-3, abs=1e-9)
    times, enable, ready, output = record([(100e-6, -6e-3), (200e-6, 3e-3)])
    assert deviation(times, enable, ready, output, LEVEL, HIGH)[2] == pytest.approx(-6e-3, abs=1e-9)
    times, enable, ready, output = record([(100e-6, 6e-3), (200e-6, -3e-3)])
    assert deviation(times, enable, ready, output, LEVEL, HIGH)[2] == pytest.approx(6e-3, abs=1e-9)


def test_deviation_before_ready_does_not_count():
    times, enable, ready, output = record([(30e-6, 20e-3), (150e-6, 2e-3)])
    assert deviation(times, enable, ready, output, LEVEL, HIGH)[1:] == pytest.approx((0.0, 2e-3), abs=1e-9)


def test_level_is_taken_off():
    times, enable, ready, output = record([])
    assert deviation(times, enable, ready, output, 0.0, HIGH)[1:] == pytest.approx((LEVEL, LEVEL), abs=1e-12)


def test_ready_time_runs_from_the_enable():
    times, enable, ready, output = record([], ready_at=39e-6)
    assert deviation(times, enable, ready, output, LEVEL, HIGH)[0] == pytest.approx(19e-6, abs=0.3e-6)


def test_short_record_fails():
    times, enable, ready, output = record([], stop=300e-6)
    with pytest.raises(MeasureError):
        deviation(times, enable, ready, output, LEVEL, HIGH)


def test_ready_missing_or_falling_fails():
    times, enable, _, output = record([])
    with pytest.raises(MeasureError):
        deviation(times, enable, [0.0] * len(times), output, LEVEL, HIGH)
    _, _, ready, _ = record([])
    ready = [0.0 if 200e-6 < t < 210e-6 else value for t, value in zip(times, ready)]
    with pytest.raises(MeasureError):
        deviation(times, enable, ready, output, LEVEL, HIGH)


def test_unequal_vectors_fail():
    times, enable, ready, output = record([])
    with pytest.raises(MeasureError):
        deviation(times, enable, ready, output[:-1], LEVEL, HIGH)


def test_compose_writes_the_includes_and_the_parameters(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "hub.spice").write_text('.model seq d_cosim simulation="$ROOT/build/seq.so"\n')
    deck = tmp_path / "deck.sp"
    deck.write_text("a deck\n.include parts/hub.spice\n.param plain=0\nr1 a 0 1k\n.end\n")
    text = compose(str(deck), str(tmp_path), "/h/header.spice", "/h/cells.spice", {"plain": 1})
    lines = text.splitlines()
    assert lines[:3] == ["a deck", ".include /h/header.spice", ".include /h/cells.spice"]
    assert f'simulation="{tmp_path}/build/seq.so"' in text
    assert ".include parts" not in text
    assert lines.index(".param plain=1") > lines.index(".param plain=0")
    assert lines[-1] == ".end"


def test_compose_fails_on_a_garbled_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("a deck\nr1 a 0 1k\n")
    with pytest.raises(MeasureError):
        compose(str(deck), str(tmp_path), "h", "n", {})
    deck.write_text("a deck\n.include missing.spice\n.end\n")
    with pytest.raises(MeasureError):
        compose(str(deck), str(tmp_path), "h", "n", {})
    with pytest.raises(MeasureError):
        compose(str(tmp_path / "none.sp"), str(tmp_path), "h", "n", {})


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
