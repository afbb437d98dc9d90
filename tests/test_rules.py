import os
import re
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

ACTIV, PSD, NWELL, METAL1, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (134, 0)


# minimal GDSII writer, so that the tests need no layout package of their own

def record(kind, data=b""):
    return struct.pack(">HH", 4 + len(data), kind) + data


def real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def text(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def write_gds(path, boxes, cell="top"):
    """boxes: (layer, x1, y1, x2, y2) in um, layer as (number, datatype)."""
    stamp = struct.pack(">12h", 2025, 1, 1, 0, 0, 0, 2025, 1, 1, 0, 0, 0)
    stream = record(0x0002, struct.pack(">h", 600)) + record(0x0102, stamp) + record(0x0206, text("test"))
    stream += record(0x0305, real8(1e-3) + real8(1e-9)) + record(0x0502, stamp) + record(0x0606, text(cell))
    for (number, datatype), x1, y1, x2, y2 in boxes:
        corners = [round(v * 1000) for v in (x1, y1, x2, y1, x2, y2, x1, y2, x1, y1)]
        stream += record(0x0800) + record(0x0D02, struct.pack(">h", number))
        stream += record(0x0E02, struct.pack(">h", datatype)) + record(0x1003, struct.pack(">10i", *corners))
        stream += record(0x1100)
    stream += record(0x0700) + record(0x0400)
    path.write_bytes(stream)
    return path


def run(path):
    done = subprocess.run([KLAYOUT_PYTHON, str(RULES), str(path)], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def farthest(output):
    return float(re.search(r"farthest N\+ from a substrate tie ([\d.]+) um", output).group(1))


def nearest(output, rule):
    return float(re.search(rf"^{re.escape(rule)} .*nearest ([\d.]+) um", output, re.M).group(1))


def test_clean_layout_passes(tmp_path):
    boxes = tie(0, 0, 1, 1) + [(ACTIV, 5, 0, 8, 1), (METAL1, 0, 5, 0.5, 10), (METAL1, 0.8, 5, 1.0, 10)]
    code, output = run(write_gds(tmp_path / "clean.gds", boxes))
    assert code == 0, output
    assert farthest(output) == pytest.approx(7.0, abs=0.02)
    assert nearest(output, "M1.e") == pytest.approx(0.3, abs=0.001)
    assert output.rstrip().endswith("rules: met")


@pytest.mark.parametrize("reach, code", [(19.9, 0), (20.1, 1)])
def test_latchup_limit(tmp_path, reach, code):
    # the N+ strip's far end lies `reach` from the tie's edge
    boxes = tie(0, 0, 1, 1) + [(ACTIV, 5, 0, 1 + reach, 1)]
    found, output = run(write_gds(tmp_path / "latchup.gds", boxes))
    assert found == code, output
    assert farthest(output) == pytest.approx(reach, abs=0.02)


def test_latchup_ignores_n_plus_in_a_well(tmp_path):
    boxes = tie(0, 0, 1, 1) + [(ACTIV, 5, 0, 8, 1), (ACTIV, 60, 0, 62, 1), (NWELL, 59, -1, 63, 2)]
    code, output = run(write_gds(tmp_path / "well.gds", boxes))
    assert code == 0, output
    assert farthest(output) == pytest.approx(7.0, abs=0.02)


def test_latchup_without_a_tie_fails(tmp_path):
    code, output = run(write_gds(tmp_path / "untied.gds", [(ACTIV, 0, 0, 2, 2)]))
    assert code == 1, output


@pytest.mark.parametrize("near_first", [True, False])
def test_latchup_takes_the_farthest_in_either_order(tmp_path, near_first):
    near, far = (ACTIV, 3, 0, 7, 1), (ACTIV, 3, 5, 16, 6)
    boxes = tie(0, 0, 1, 6) + ([near, far] if near_first else [far, near])
    code, output = run(write_gds(tmp_path / "two.gds", boxes))
    assert code == 0, output
    assert farthest(output) == pytest.approx(15.0, abs=0.02)


# (rule, layer, wider than, run above, space)
WIDE = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]


def lines(layer, width, neighbour, run_length, gap):
    """A line of the given width and a narrower neighbour beside it over run_length."""
    return tie(-30, 0, -29, 1) + [(layer, 0, 0, width, run_length + 2),
                                  (layer, width + gap, 1, width + gap + neighbour, 1 + run_length)]


@pytest.mark.parametrize("rule, layer, wider, run_above, space", WIDE, ids=[rule[0] for rule in WIDE])
def test_wide_spacing_limits(tmp_path, rule, layer, wider, run_above, space):
    cases = [
        (wider + 0.01, run_above + 0.1, space - 0.01, 1),  # wide, long, too close
        (wider + 0.01, run_above + 0.1, space, 0),         # exactly the space
        (wider, run_above + 0.1, space - 0.01, 0),         # not wider than the limit
        (wider + 0.01, run_above, space - 0.01, 0),        # run not above the limit
    ]
    for n, (width, run_length, gap, code) in enumerate(cases):
        found, output = run(write_gds(tmp_path / f"wide{n}.gds", lines(layer, width, wider, run_length, gap)))
        assert found == code, f"case {n}: {output}"
        if code:
            assert re.search(rf"^{re.escape(rule)} .*violation", output, re.M), output


@pytest.mark.parametrize("close_first", [True, False])
def test_wide_spacing_takes_the_nearest_in_either_order(tmp_path, close_first):
    close, far = (METAL1, 1.3, 0, 1.5, 5), (METAL1, -0.7, 0, -0.5, 5)
    boxes = tie(-30, 0, -29, 1) + [(METAL1, 0, 0, 1, 5)] + ([close, far] if close_first else [far, close])
    code, output = run(write_gds(tmp_path / "sides.gds", boxes))
    assert code == 0, output
    assert nearest(output, "M1.e") == pytest.approx(0.3, abs=0.001)


def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == 2
    assert "cannot read" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    code, output = run(path)
    assert code == 2, output


def test_empty_cell_fails(tmp_path):
    code, output = run(write_gds(tmp_path / "empty.gds", []))
    assert code == 2
    assert "holds no shapes" in output
