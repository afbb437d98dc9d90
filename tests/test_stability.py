import cmath
import math
import shutil
import subprocess

import pytest

from lwmeas import stability
from lwmeas.waves import MeasureError

# loop with a known answer: a single-pole amplifier with 1 kohm output
# resistance, a 10k/10k divider with 1 pF at its tap, probe after the resistance
A0 = 1000.0
POLE_R, POLE_C = 1e3, 1.59155e-9
OUT_R, TOP_R, BOTTOM_R, TAP_C = 1e3, 10e3, 10e3, 1e-12

DECK = f"""probe check
e1 p 0 0 n {A0}
rp p q {POLE_R}
cp q 0 {POLE_C}
e2 a 0 q 0 1
ro a y {OUT_R}
vprobe x y dc 0 ac 0
iprobe 0 x dc 0 ac 0
rtop x n {TOP_R}
rbottom n 0 {BOTTOM_R}
ctap n 0 {TAP_C}
.control
set wr_singlescale
set wr_vecnames
alter vprobe ac = 1
ac dec 20 1k 100meg
wrdata {{folder}}/stb_voltage.txt v(x) v(y)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 100meg
wrdata {{folder}}/stb_current.txt i(vprobe)
.endc
.end
"""


def exact_loop_gain(frequency):
    s = 2j * math.pi * frequency
    amplifier = A0 / (1 + s * POLE_R * POLE_C)
    tap = 1 / (1 / BOTTOM_R + s * TAP_C)
    feedback_side = TOP_R + tap
    return amplifier * feedback_side / (OUT_R + feedback_side) * tap / feedback_side


def exact_margins():
    frequencies = [10 ** (3 + index / 2000) for index in range(10001)]
    gains = [exact_loop_gain(f) for f in frequencies]
    return stability.margins(frequencies, gains)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_probe_recovers_known_loop(tmp_path):
    deck = tmp_path / "probe.cir"
    deck.write_text(DECK.format(folder=tmp_path))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    ugf, phase_margin = stability.from_tables(tmp_path / "stb_voltage.txt",
                                              tmp_path / "stb_current.txt")
    exact_ugf, exact_pm = exact_margins()
    assert ugf == pytest.approx(exact_ugf, rel=0.02)
    assert phase_margin == pytest.approx(exact_pm, abs=1.0)


def test_single_pole_margin():
    # A0 / (1 + jf/fp): crosses one near A0 fp with 90 degrees of margin
    frequencies = [10 ** (index / 100) for index in range(800)]
    gains = [1e4 / (1 + 1j * f / 100) for f in frequencies]
    ugf, phase_margin = stability.margins(frequencies, gains)
    assert ugf == pytest.approx(1e6, rel=0.01)
    assert phase_margin == pytest.approx(90, abs=0.5)


def test_two_pole_margin_is_not_doubled_or_flipped():
    # second pole at the crossing: margin near 45 + a little, never 90 or 135
    frequencies = [10 ** (index / 200) for index in range(1600)]
    gains = [1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e6)) for f in frequencies]
    _, phase_margin = stability.margins(frequencies, gains)
    assert 48 < phase_margin < 56


def test_positive_feedback_is_refused():
    frequencies = [10 ** (index / 100) for index in range(800)]
    gains = [-1e4 / (1 + 1j * f / 100) for f in frequencies]
    with pytest.raises(MeasureError):
        stability.margins(frequencies, gains)


def test_loop_that_never_crosses_is_refused():
    with pytest.raises(MeasureError):
        stability.margins([1, 10, 100], [1e3, 1e2, 2])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        stability.from_tables(tmp_path / "none.txt", tmp_path / "none.txt")


def test_garbled_table_fails(tmp_path):
    good = tmp_path / "stb_current.txt"
    good.write_text(" frequency i(vprobe) i(vprobe)\n 1 0.5 0\n")
    bad = tmp_path / "stb_voltage.txt"
    bad.write_text(" frequency v(x) v(x) v(y) v(y)\n 1 0.5 zz 0 0\n")
    with pytest.raises(MeasureError):
        stability.from_tables(bad, good)
