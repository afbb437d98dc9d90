"""Shift of the output's rest level left behind by an overload burst."""

import argparse
import sys

from lwmeas.wake import mean
from lwmeas.waves import MeasureError, column, emit, read_table, signoff_dir


def rest_shift(times, output, before, after, window=50e-6):
    """Mean output over `window` ending at `after`, less the mean over
    `window` ending at `before`."""
    if not before < after:
        raise MeasureError("the level after the burst must be read after the one before")
    return mean(times, output, after - window, after) - mean(times, output, before - window, before)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rest shift after an overload")
    parser.add_argument("--before-us", type=float, required=True)
    parser.add_argument("--after-us", type=float, required=True)
    args = parser.parse_args(argv)
    folder = signoff_dir()
    try:
        table = read_table(f"{folder}/overload.txt")
        shift = rest_shift(column(table, "time"), column(table, "v(xdut.xafe.out)"),
                           args.before_us * 1e-6, args.after_us * 1e-6)
    except MeasureError as problem:
        print(f"overload: {problem}", file=sys.stderr)
        return 1
    emit("shift_mv", shift * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
