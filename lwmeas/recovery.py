"""Shift of the output's rest level: the mean after an event less the mean
before it (an overload burst, or a reset opened on a tone). A window of whole
cycles of a tone gives the level about which the output swings."""

import argparse
import sys

from lwmeas.waves import MeasureError, column, emit, mean, read_table, signoff_dir


def rest_shift(times, output, before, after, window=50e-6, window_before=50e-6):
    """Mean output over `window` ending at `after`, less the mean over
    `window_before` ending at `before`."""
    if not before < after:
        raise MeasureError("the level after the event must be read after the one before")
    return (mean(times, output, after - window, after)
            - mean(times, output, before - window_before, before))


def main(argv=None):
    parser = argparse.ArgumentParser(description="shift of the output's rest level")
    parser.add_argument("--before-us", type=float, required=True)
    parser.add_argument("--after-us", type=float, required=True)
    parser.add_argument("--window-us", type=float, default=50, help="averaging window after the event")
    parser.add_argument("--window-before-us", type=float, default=50, help="averaging window before it")
    parser.add_argument("--table", default="overload", help="name of the deck's table, without .txt")
    args = parser.parse_args(argv)
    if not (args.window_us > 0 and args.window_before_us > 0):
        parser.error("a window must be longer than zero")
    folder = signoff_dir()
    try:
        table = read_table(f"{folder}/{args.table}.txt")
        shift = rest_shift(column(table, "time"), column(table, "v(xdut.xafe.out)"),
                           args.before_us * 1e-6, args.after_us * 1e-6, args.window_us * 1e-6,
                           args.window_before_us * 1e-6)
    except MeasureError as problem:
        print(f"{args.table}: {problem}", file=sys.stderr)
        return 1
    emit("shift_mv", shift * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
