"""Extra DET edges while a slow signal with noise crosses the threshold.

The clean signal (without its noise) is cut into rising and falling ramps at
its turning points. On a rising ramp DET must end one rise above where it
began, and on a falling ramp one fall below, so every clean crossing gives
exactly one edge. extra_edges counts the edges beyond that one, summed over
the ramps. A ramp on which DET moves the wrong way, or not at all, is not
chatter but a missed or inverted decision, and fails the measurement.

The comparator's input (out less vth) at the first edge of each ramp gives
its trip points under noise, rise_mv and fall_mv, and their difference. These
move with mismatch where the count may not.
"""

import argparse
import sys

from lwmeas.waves import (MeasureError, column, core_supply, crossings, emit, interpolate, read_table,
                          signoff_dir)


def turns(times, signal, swing):
    """Times of the signal's turning points, each confirmed once it has moved back by more than swing."""
    found = []
    direction = 0
    extreme, extreme_at = signal[0], times[0]
    for t, value in zip(times, signal):
        if direction == 0:
            if abs(value - extreme) > swing:
                direction = 1 if value > extreme else -1
                extreme, extreme_at = value, t
        elif (value - extreme) * direction > 0:
            extreme, extreme_at = value, t
        elif (extreme - value) * direction > swing:
            found.append(extreme_at)
            direction = -direction
            extreme, extreme_at = value, t
    if direction == 0:
        raise MeasureError("the signal never moves")
    return found


def ramps(times, signal, swing):
    """(start, stop, direction) of each ramp, the last one ending with the record."""
    bounds = [times[0], *turns(times, signal, swing), times[-1]]
    found = []
    for start, stop in zip(bounds, bounds[1:]):
        rise = interpolate(times, signal, stop) - interpolate(times, signal, start)
        if abs(rise) <= swing:
            raise MeasureError(f"the ramp from {start * 1e3:.3f} ms to {stop * 1e3:.3f} ms is too short")
        found.append((start, stop, 1 if rise > 0 else -1))
    return found


def decisions(times, signal, detect, logic_high, swing=None):
    """Return (extra edges, first edges), the latter as (time, direction), one a ramp.

    swing defaults to a quarter of the signal's span.
    """
    if not len(times) == len(signal) == len(detect):
        raise MeasureError("vectors of unequal length")
    if len(times) < 3 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the time axis is too short or not ascending")
    if swing is None:
        swing = (max(signal) - min(signal)) / 4
    if swing <= 0:
        raise MeasureError("the signal never moves")

    rises = crossings(times, detect, logic_high / 2, +1)
    falls = crossings(times, detect, logic_high / 2, -1)
    extra, first = 0, []
    for start, stop, direction in ramps(times, signal, swing):
        up = [t for t in rises if start < t <= stop]
        down = [t for t in falls if start < t <= stop]
        if len(up) - len(down) != direction:
            sense = "rising" if direction > 0 else "falling"
            raise MeasureError(f"on the {sense} ramp from {start * 1e3:.3f} ms to {stop * 1e3:.3f} ms "
                               f"DET rose {len(up)} and fell {len(down)} times")
        extra += len(up) + len(down) - 1
        first.append((min(up if direction > 0 else down), direction))
    return extra, first


def trips(times, difference, first):
    """Mean of the comparator's input difference at the first rise, and at the first fall, of each ramp."""
    rise = [interpolate(times, difference, t) for t, direction in first if direction > 0]
    fall = [interpolate(times, difference, t) for t, direction in first if direction < 0]
    if not rise or not fall:
        raise MeasureError("the record needs a rising and a falling ramp")
    return sum(rise) / len(rise), sum(fall) / len(fall)


def main(argv=None):
    parser = argparse.ArgumentParser(description="extra DET edges on a slow signal with noise")
    parser.add_argument("--table", default="chatter", help="name of the wrdata table in the run folder")
    args = parser.parse_args(argv)
    try:
        path = f"{signoff_dir()}/{args.table}.txt"
        table = read_table(path)
        times = column(table, "time", path)
        extra, first = decisions(times, column(table, "signal", path), column(table, "v(det)", path),
                                 core_supply())
        difference = [out - threshold for out, threshold in
                      zip(column(table, "v(out)", path), column(table, "v(vth)", path))]
        rise, fall = trips(times, difference, first)
    except MeasureError as problem:
        print(f"chatter: {problem}", file=sys.stderr)
        return 1
    emit("extra_edges", extra)
    emit("crossings", len(first))
    emit("rise_mv", rise * 1e3)
    emit("fall_mv", fall * 1e3)
    emit("hysteresis_mv", (rise - fall) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
