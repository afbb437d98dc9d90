"""Rest level of the output against VCM at the listening operating point."""

import argparse
import math
import os
import sys

from lwmeas.waves import (MeasureError, column, core_supply, crossings, emit, interpolate, mean,
                          read_table, signoff_dir)

FALLBACK = "Transient op started"

# a record guided to the operating point reaches it within 30 uV (at ss_hot,
# in mismatch); a guide that missed it leaves millivolts
START_TOLERANCE = 100e-6


def true_operating_point(log_path):
    """Fail unless every operating point of the run was solved without the transient fallback.

    When Newton, gmin and source stepping all fail, ngspice falls back to a
    transient from which it takes whatever state it ends in.
    """
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no log of the run")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise MeasureError(f"{log_path}: empty log")
    if FALLBACK in text:
        raise MeasureError(f"{log_path}: an operating point came from the transient fallback")


def read_level(path, name="rest_level"):
    """The value printed by ngspice as `name = value`."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[0] == name and fields[1] == "=":
                try:
                    value = float(fields[2])
                except ValueError:
                    break
                if math.isfinite(value):
                    return value
                break
    raise MeasureError(f"{path}: no number for {name}")


def at_level(times, output, level, at, tolerance=START_TOLERANCE):
    """Output at time `at`, once it is seen to lie within `tolerance` of the operating point."""
    if len(times) != len(output):
        raise MeasureError("vectors of unequal length")
    value = interpolate(times, output, at)
    if abs(value - level) > tolerance:
        raise MeasureError(f"the record lies {(value - level) * 1e3:.4g} mV from the operating point "
                           f"at {at * 1e6:g} us")
    return value


def final_level(times, output, window):
    """Mean of output against VCM over the last `window` of the record."""
    if len(times) != len(output):
        raise MeasureError("vectors of unequal length")
    if not 0 < window < times[-1] - times[0]:
        raise MeasureError("the averaging window does not fit the record")
    return mean(times, output, times[-1] - window, times[-1])


def listen_time(times, fast, logic_high):
    """Time from FAST's last fall to the end of the record; zero while FAST is still high."""
    if len(times) != len(fast):
        raise MeasureError("vectors of unequal length")
    half = logic_high / 2
    if fast[-1] > half:
        return 0.0
    falls = crossings(times, fast, half, -1)
    if not falls:
        raise MeasureError("FAST never falls")
    return times[-1] - falls[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="rest level of the output against vcm")
    parser.add_argument("--record", help="table of a record released through the reset")
    parser.add_argument("--window-ms", type=float, default=1.0)
    parser.add_argument("--start-us", type=float, default=100.0,
                        help="time from which the record rests at the operating point")
    args = parser.parse_args(argv)
    if args.window_ms <= 0:
        parser.error("the window must be longer than zero")
    folder = signoff_dir()
    try:
        true_operating_point(f"{folder}/run.log")
        rest = read_level(f"{folder}/operating_point.txt")
        if args.record:
            record = read_table(f"{folder}/{args.record}")
            times = column(record, "time")
            final = final_level(times, column(record, "output"), args.window_ms * 1e-3)
            listen = listen_time(times, column(record, "fast"), core_supply())
        else:
            table = read_table(f"{folder}/rest.txt")
            times = column(table, "time")
            output = column(table, "output")
            at_level(times, output, rest, args.start_us * 1e-6)
            drift = output[-1] - rest
    except MeasureError as problem:
        print(f"rest: {problem}", file=sys.stderr)
        return 1
    emit("rest_mv", rest * 1e3)
    if args.record:
        emit("final_mv", final * 1e3)
        emit("final_less_rest_mv", (final - rest) * 1e3)
        emit("listen_ms", listen * 1e3)
    else:
        emit("drift_mv", drift * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
