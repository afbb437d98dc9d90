"""Wrong decisions of the whole channel over a schedule of bursts.

The deck writes a marker vector beside WAKE and READY: +1 while a burst above
the threshold plays, -1 while one below it plays, 0 in the gaps. Errors:
- a burst above the threshold with no WAKE edge from its start to `late` after it;
- a WAKE edge in any other place (a burst below the threshold, or a gap);
- WAKE still high `release` after a burst ends, or at the end of the record;
- READY low at a burst's start, or falling after it first rose.
"""

import argparse
import sys

from lwmeas.waves import MeasureError, column, core_supply, crossings, emit, read_table, signoff_dir


def bursts(times, marker):
    """(start, stop, sign) of each burst in the marker vector."""
    found = []
    current = None
    for time, value in zip(times, marker):
        sign = 1 if value > 0.5 else -1 if value < -0.5 else 0
        if current is not None and sign != current[2]:
            found.append((current[0], time, current[2]))
            current = None
        if current is None and sign != 0:
            current = (time, None, sign)
    if current is not None:
        raise MeasureError("the record ends inside a burst")
    return found


def count_errors(times, marker, wake, ready, logic_high, late=200e-6, release=400e-6):
    if not len(times) == len(marker) == len(wake) == len(ready):
        raise MeasureError("vectors of unequal length")
    half = logic_high / 2
    schedule = bursts(times, marker)
    if not schedule:
        raise MeasureError("no burst in the record")
    wake_edges = crossings(times, wake, half, +1)
    ready_rises = crossings(times, ready, half, +1)
    ready_falls = crossings(times, ready, half, -1)
    errors = 0
    explained = set()

    for start, stop, sign in schedule:
        window = [edge for edge in wake_edges if start <= edge <= stop + late]
        if sign > 0:
            if not window:
                errors += 1
            explained.update(window)
        if not ready_rises or ready_rises[0] > start:
            errors += 1
        if release_fails(times, wake, half, stop + release):
            errors += 1

    errors += sum(1 for edge in wake_edges if edge not in explained)
    if ready_rises:
        errors += sum(1 for edge in ready_falls if edge > ready_rises[0])
    if wake[-1] > half:
        errors += 1
    return errors


def release_fails(times, wake, half, at):
    if at > times[-1]:
        raise MeasureError("the record stops before a burst's release time")
    for time, value in zip(times, wake):
        if time >= at:
            return value > half
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(description="wrong decisions over a schedule of bursts")
    parser.add_argument("--table", default="channel", help="name of the deck's table, without .txt")
    args = parser.parse_args(argv)
    try:
        path = f"{signoff_dir()}/{args.table}.txt"
        table = read_table(path)
        errors = count_errors(column(table, "time", path), column(table, "v(marker)", path),
                              column(table, "v(wake)", path), column(table, "v(ready)", path),
                              core_supply())
    except MeasureError as problem:
        print(f"{args.table}: {problem}", file=sys.stderr)
        return 1
    emit("errors", errors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
