"""Length of the fast window in the clocks that the sequencer saw, and DET
edges after it.

The window runs from the release, or from the last clock edge at which DET
was high, to FAST's first fall. The clock is a tanh source with no
breakpoints, so the bridges see an edge only where a time point falls on
each level; the count is taken from the time points in the same way, so a
record whose step misses edges counts short.
"""

import argparse
import sys
from dataclasses import dataclass

from lwmeas.channel import bursts
from lwmeas.waves import MeasureError, column, core_supply, crossings, emit, read_table, signoff_dir


@dataclass
class Window:
    release: float
    fall: float
    start: float
    clocks: int


def clock_edges(times, clock, half):
    """Indices of the first time points at or above half after one below it."""
    return [index for index in range(1, len(times)) if clock[index - 1] < half <= clock[index]]


def value_at(times, values, at):
    for time, value in zip(times, values):
        if time >= at:
            return value
    raise MeasureError(f"{at} lies after the record")


def fast_window(times, clock, reset, fast, det, half):
    if not len(times) == len(clock) == len(reset) == len(fast) == len(det):
        raise MeasureError("vectors of unequal length")

    releases = crossings(times, reset, half, -1)
    if not releases:
        raise MeasureError("the reset never opens")
    release = releases[0]
    if value_at(times, fast, release) < half:
        raise MeasureError("FAST is low when the reset opens")
    falls = [time for time in crossings(times, fast, half, -1) if time > release]
    if not falls:
        raise MeasureError("FAST never falls after the release")
    fall = falls[0]
    if any(release < time < fall for time in crossings(times, reset, half, +1)):
        raise MeasureError("the reset closes again inside the fast window")

    # window's start
    edges = [index for index in clock_edges(times, clock, half) if release < times[index] <= fall]
    start = release
    for index in edges:
        if det[index] > half:
            start = times[index]

    clocks = sum(1 for index in edges if times[index] > start)
    return Window(release, fall, start, clocks)


def edges_between(times, values, half, start, stop):
    """Rising and falling crossings of half in (start, stop]."""
    if stop > times[-1]:
        raise MeasureError("the record stops before the end of the count")
    found = crossings(times, values, half, +1) + crossings(times, values, half, -1)
    return sum(1 for time in found if start < time <= stop)


def check_bursts_after(times, marker, fall):
    schedule = bursts(times, marker)
    if not schedule:
        raise MeasureError("no burst in the record")
    early = [start for start, _, _ in schedule if start <= fall]
    if early:
        raise MeasureError(f"a burst starts at {early[0] * 1e6:.1f} us, inside the fast window "
                           f"that ends at {fall * 1e6:.1f} us")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fast window in clocks, and DET edges after it")
    parser.add_argument("--table", required=True, help="name of the deck's table, without .txt")
    parser.add_argument("--det-after-us", type=float,
                        help="count DET edges over this time after FAST falls")
    parser.add_argument("--bursts-after", action="store_true",
                        help="fail if a burst of the marker starts inside the fast window")
    args = parser.parse_args(argv)
    if args.det_after_us is not None and not args.det_after_us > 0:
        parser.error("the count of DET edges needs a time longer than zero")
    try:
        path = f"{signoff_dir()}/{args.table}.txt"
        table = read_table(path)
        times = column(table, "time", path)
        half = core_supply() / 2
        window = fast_window(times, column(table, "v(clk)", path), column(table, "v(seq_amp_rst)", path),
                             column(table, "v(seq_fast)", path), column(table, "v(det_in)", path), half)
        if args.bursts_after:
            check_bursts_after(times, column(table, "v(marker)", path), window.fall)
        if args.det_after_us is not None:
            late = edges_between(times, column(table, "v(det_in)", path), half,
                                 window.fall, window.fall + args.det_after_us * 1e-6)
    except MeasureError as problem:
        print(f"{args.table}: {problem}", file=sys.stderr)
        return 1

    emit("fast_clocks", window.clocks)
    if args.det_after_us is not None:
        emit("det_edges_after", late)
    return 0


if __name__ == "__main__":
    sys.exit(main())
