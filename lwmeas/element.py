"""The element's large-signal figures from a DC sweep of its drive.

The current into the summing node follows K tanh(v / 2nUT) about an offset,
with its sourced and sunk limits apart by the ratio of the two divisions and
the summing node's leakage.
"""

import sys

from lwmeas.waves import MeasureError, column, emit, interpolate, read_table, signoff_dir


def element_figures(drive, current, saturation=0.3):
    """Return sourced and sunk limits, their ratio, K, 2nUT and the offset.

    The limits are the currents at the ends of the sweep, which must reach
    saturation volts either side of zero; the offset is the drive at zero
    current, and 2nUT is K over the slope there.
    """
    if len(drive) != len(current) or len(drive) < 5:
        raise MeasureError("the sweep needs at least five points of drive and current")
    if any(b <= a for a, b in zip(drive, drive[1:])):
        raise MeasureError("the drive must rise along the sweep")
    if drive[0] > -saturation or drive[-1] < saturation:
        raise MeasureError(f"the sweep must reach {saturation} V either side of zero")
    sourced = current[-1]
    sunk = -current[0]
    if sourced <= 0 or sunk <= 0:
        raise MeasureError("the element does not source at the top of the sweep and sink at the bottom")

    rises = [index for index in range(1, len(drive)) if current[index - 1] < 0 <= current[index]]
    if len(rises) != 1:
        raise MeasureError(f"the current crosses zero upwards {len(rises)} times")
    index = rises[0]
    offset = interpolate([current[index - 1], current[index]], [drive[index - 1], drive[index]], 0.0)
    slope = (current[index] - current[index - 1]) / (drive[index] - drive[index - 1])
    limit = (sourced + sunk) / 2
    return {
        "sourced": sourced,
        "sunk": sunk,
        "ratio": sourced / sunk,
        "limit": limit,
        "two_n_ut": limit / slope,
        "offset": offset,
    }


def joined_sweeps(down, up):
    """One rising sweep from a sweep down from zero and one up from it."""
    drive_down, current_down = column(down, "v-sweep"), column(down, "sourced")
    drive_up, current_up = column(up, "v-sweep"), column(up, "sourced")
    if not drive_down or not drive_up or abs(drive_down[0]) > 1e-9 or abs(drive_up[0]) > 1e-9:
        raise MeasureError("both sweeps must start at zero drive")
    return drive_down[:0:-1] + drive_up, current_down[:0:-1] + current_up


def main():
    folder = signoff_dir()
    figures = {}
    try:
        for setting in ("listen", "fast"):
            drive, current = joined_sweeps(read_table(f"{folder}/element_{setting}_down.txt"),
                                           read_table(f"{folder}/element_{setting}_up.txt"))
            result = element_figures(drive, current)
            figures[f"ratio_{setting}"] = result["ratio"]
            figures[f"k_{setting}_pa"] = result["limit"] * 1e12
            figures[f"two_n_ut_{setting}_mv"] = result["two_n_ut"] * 1e3
            figures[f"offset_{setting}_mv"] = result["offset"] * 1e3
    except MeasureError as problem:
        print(f"element: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
