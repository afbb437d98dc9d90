"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
import os


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


def read_table(path):
    """Return {name: list} from a wrdata file; complex vectors come back complex.

    ngspice writes a complex vector as two columns under the same name (real,
    then imaginary part), so a repeated name is folded into one complex column.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = lines[0]
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append((name, index, index + 1))
            index += 2
        else:
            columns.append((name, index, None))
            index += 1

    table = {name: [] for name, _, _ in columns}
    if len(table) != len(columns):
        raise MeasureError(f"{path}: a vector name appears twice")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name, real, imaginary in columns:
            if imaginary is None:
                table[name].append(values[real])
            else:
                table[name].append(complex(values[real], values[imaginary]))
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no vector {name}")
    return table[name]


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def core_supply():
    """The core supply of this corner, from signoff's SIGNOFF_VCORE."""
    value = os.environ.get("SIGNOFF_VCORE")
    if value is None:
        raise MeasureError("SIGNOFF_VCORE is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VCORE is not a number: {value}") from None


def interpolate(xs, ys, x):
    """Linear interpolation of ys at x; xs ascending."""
    if not xs or x < xs[0] or x > xs[-1]:
        raise MeasureError(f"{x} lies outside the record")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            x0, x1 = xs[index - 1], xs[index]
            y0, y1 = ys[index - 1], ys[index]
            if x1 == x0:
                return y1
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def mean(times, values, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal."""
    if stop <= start or start < times[0] or stop > times[-1]:
        raise MeasureError("averaging window outside the record")
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def crossings(xs, ys, level, direction):
    """Times where ys crosses level, rising (+1) or falling (-1), interpolated."""
    found = []
    for index in range(1, len(xs)):
        y0, y1 = ys[index - 1] - level, ys[index] - level
        if direction > 0 and y0 < 0 <= y1 or direction < 0 and y0 > 0 >= y1:
            x0, x1 = xs[index - 1], xs[index]
            found.append(x0 + (x1 - x0) * (-y0) / (y1 - y0) if y1 != y0 else x1)
    return found


def emit(name, value):
    print(f"{name} = {value:.6g}")
