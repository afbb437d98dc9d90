import math

import pytest

from lwmeas.frozen import at_ready, main
from lwmeas.waves import MeasureError
from lwmodel import ModelError
from lwmodel.decks import probe_stage


def test_frozen_noise_is_taken_to_the_output():
    at_output, total = at_ready(42e-6, 100.0, -0.5e-3)
    assert at_output == pytest.approx(4.2e-3, rel=1e-9)
    assert total == pytest.approx(3 * 4.2e-3 + 0.5e-3, rel=1e-9)


def test_error_counts_by_its_magnitude():
    assert at_ready(10e-6, 100.0, 2e-3)[1] == pytest.approx(5e-3, rel=1e-9)
    assert at_ready(10e-6, 100.0, -2e-3)[1] == pytest.approx(5e-3, rel=1e-9)
    assert at_ready(10e-6, 100.0, -1e-3)[1] < at_ready(10e-6, 100.0, 2e-3)[1]


def test_garbled_figures_fail():
    for figures in ((math.nan, 100.0, 0.0), (42e-6, math.inf, 0.0), (42e-6, 100.0, math.nan),
                    (-42e-6, 100.0, 0.0), (42e-6, 0.0, 0.0)):
        with pytest.raises(MeasureError):
            at_ready(*figures)


def test_probe_sits_on_the_side_asked_for():
    root = __file__.rsplit("/tests/", 1)[0]
    inverting = probe_stage(root)
    assert "xota inp gate drive" in inverting and "vprobe gate inn dc 0 ac {probe}" in inverting
    non_inverting = probe_stage(root, side="inp")
    assert "xota gate inn drive" in non_inverting and "vprobe gate inp dc 0 ac {probe}" in non_inverting
    with pytest.raises(ModelError):
        probe_stage(root, side="out")


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
