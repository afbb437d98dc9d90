"""Shift of the output's rest level: the mean after an event less the mean
before it (an overload burst, or a reset opened on a tone). A window of whole
cycles of a tone gives the level about which the output swings.

With --after-fast-us the times come from the record: the level before is read
up to the release, and the level after up to that long after FAST falls."""

import argparse
import sys

from lwmeas.waves import MeasureError, column, core_supply, emit, mean, read_table, signoff_dir
from lwmeas.window import fast_window


def rest_shift(times, output, before, after, window=50e-6, window_before=50e-6, reference=None):
    """Mean output over `window` ending at `after`, less the mean of
    `reference` (the output itself unless given) over `window_before` ending
    at `before`."""
    if not before < after:
        raise MeasureError("the level after the event must be read after the one before")
    if reference is None:
        reference = output
    elif len(reference) != len(output):
        raise MeasureError("vectors of unequal length")
    return (mean(times, output, after - window, after)
            - mean(times, reference, before - window_before, before))


def event_times(table, after_fast, path):
    """The release, and `after_fast` after FAST's first fall."""
    window = fast_window(column(table, "time", path), column(table, "v(clk)", path),
                         column(table, "v(seq_amp_rst)", path), column(table, "v(seq_fast)", path),
                         column(table, "v(det_in)", path), core_supply() / 2)
    return window.release, window.fall + after_fast


def main(argv=None):
    parser = argparse.ArgumentParser(description="shift of the output's rest level")
    parser.add_argument("--before-us", type=float)
    parser.add_argument("--after-us", type=float)
    parser.add_argument("--after-fast-us", type=float,
                        help="read after FAST falls and before the release, in place of the two times")
    parser.add_argument("--window-us", type=float, default=50, help="averaging window after the event")
    parser.add_argument("--window-before-us", type=float, default=50, help="averaging window before it")
    parser.add_argument("--table", default="overload", help="name of the deck's table, without .txt")
    parser.add_argument("--reference", help="vector read before the event, in place of the output")
    args = parser.parse_args(argv)
    if not (args.window_us > 0 and args.window_before_us > 0):
        parser.error("a window must be longer than zero")
    if args.after_fast_us is None and (args.before_us is None or args.after_us is None):
        parser.error("give --before-us and --after-us, or --after-fast-us")
    if args.after_fast_us is not None and (args.before_us is not None or args.after_us is not None):
        parser.error("--after-fast-us takes the place of --before-us and --after-us")
    try:
        path = f"{signoff_dir()}/{args.table}.txt"
        table = read_table(path)
        if args.after_fast_us is None:
            before, after = args.before_us * 1e-6, args.after_us * 1e-6
        else:
            before, after = event_times(table, args.after_fast_us * 1e-6, path)
        reference = None if args.reference is None else column(table, args.reference, path)
        shift = rest_shift(column(table, "time", path), column(table, "v(xdut.xafe.out)", path),
                           before, after, args.window_us * 1e-6, args.window_before_us * 1e-6, reference)
    except MeasureError as problem:
        print(f"{args.table}: {problem}", file=sys.stderr)
        return 1
    emit("shift_mv", shift * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
