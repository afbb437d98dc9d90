"""Rest level of the output against VCM at the end of a long record."""

import argparse
import sys

from lwmeas.waves import MeasureError, column, emit, mean, read_table, signoff_dir


def rest_level(times, output, reference, at, window):
    """Mean of output less reference over `window` ending at `at`."""
    if len(times) != len(output) or len(times) != len(reference):
        raise MeasureError("vectors of unequal length")
    difference = [value - level for value, level in zip(output, reference)]
    return mean(times, difference, at - window, at)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rest level of the output against vcm")
    parser.add_argument("--at-ms", type=float, required=True, help="end of the averaging window")
    parser.add_argument("--window-ms", type=float, default=10)
    args = parser.parse_args(argv)
    if not 0 < args.window_ms < args.at_ms:
        parser.error("the window must be longer than zero and end after it starts")
    folder = signoff_dir()
    try:
        table = read_table(f"{folder}/rest.txt")
        level = rest_level(column(table, "time"), column(table, "v(xdut.xafe.out)"),
                           column(table, "v(vcm)"), args.at_ms * 1e-3, args.window_ms * 1e-3)
    except MeasureError as problem:
        print(f"rest: {problem}", file=sys.stderr)
        return 1
    emit("rest_mv", level * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
