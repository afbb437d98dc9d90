"""Power-down currents: the worst of several power-down cases in one record."""

import argparse
import sys

from lwmeas.wake import active_current
from lwmeas.waves import MeasureError, column, emit, read_table, signoff_dir


def parse_window(text):
    try:
        name, start, stop = text.split(":")
        return name, float(start) * 1e-6, float(stop) * 1e-6
    except ValueError:
        raise MeasureError(f"window {text!r} is not NAME:START_US:STOP_US") from None


def worst_case(times, currents, windows):
    """Largest mean current over the windows; returns (value, window name)."""
    if not windows:
        raise MeasureError("no power-down window")
    means = [(active_current(times, currents, start, stop), name) for name, start, stop in windows]
    return max(means)


def main(argv=None):
    parser = argparse.ArgumentParser(description="power-down currents")
    parser.add_argument("--window", action="append", default=[], required=True)
    args = parser.parse_args(argv)
    folder = signoff_dir()
    try:
        windows = [parse_window(text) for text in args.window]
        table = read_table(f"{folder}/pd.txt")
        times = column(table, "time")
        # supply currents flow out of the sources' positive nodes
        supply = [-value for value in column(table, "i(vdd)")]
        pin = [-value for value in column(table, "i(viref)")]
        core = [-value for value in column(table, "i(vcore)")]
        from_vdd = [a + b for a, b in zip(supply, pin)]
        idd, idd_case = worst_case(times, from_vdd, windows)
        iref, _ = worst_case(times, pin, windows)
        icore, _ = worst_case(times, core, windows)
    except MeasureError as problem:
        print(f"pd: {problem}", file=sys.stderr)
        return 1
    emit("idd_pd_na", idd * 1e9)
    emit("iref_pd_na", iref * 1e9)
    emit("icore_pd_na", icore * 1e9)
    print(f"worst case for the vdd current: {idd_case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
