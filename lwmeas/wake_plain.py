"""Wake-up with a plain reference current, against the listening operating point of the rest deck."""

import argparse
import os
import sys

from lwmeas.rest import read_level, true_operating_point
from lwmeas.waves import MeasureError, column, core_supply, crossings, emit, interpolate, read_table
from lwmodel import decks

RECORD_AFTER_ENABLE = 300e-6


def deviation(times, enable, ready, output, level, logic_high, after_enable=RECORD_AFTER_ENABLE):
    """Return (enable to READY, error at READY, the signed largest deviation from READY to the end).

    Both are the output less `level`. READY must rise once after the enable
    and stay high to the end of a record that runs at least `after_enable`
    past the enable.
    """
    if not len(times) == len(enable) == len(ready) == len(output):
        raise MeasureError("vectors of unequal length")
    half = logic_high / 2
    enable_edges = crossings(times, enable, half, +1)
    if not enable_edges:
        raise MeasureError("enable never rises")
    start = enable_edges[0]
    if times[-1] < start + after_enable:
        raise MeasureError(f"the record stops {(times[-1] - start) * 1e6:.1f} us after the enable")
    ready_edges = [edge for edge in crossings(times, ready, half, +1) if edge > start]
    if not ready_edges:
        raise MeasureError("ready never rises after enable")
    ready_at = ready_edges[0]
    watched = [(value, level_of_ready) for time, value, level_of_ready in zip(times, output, ready)
               if time > ready_at]
    if not watched:
        raise MeasureError("the record ends at ready")
    if any(high < half for _, high in watched):
        raise MeasureError("ready falls after it rises")
    at_ready = interpolate(times, output, ready_at) - level
    worst = at_ready
    for value, _ in watched:
        if abs(value - level) > abs(worst):
            worst = value - level
    return ready_at - start, at_ready, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up with a plain IREF against the listening level")
    parser.add_argument("--rest-deck", default="benches/rest.sp")
    parser.add_argument("--wake-deck", default="benches/wake.sp")
    args = parser.parse_args(argv)
    try:
        corner = decks.Corner()
        vcore = core_supply()

        _, rest_folder = corner.run_bench_deck(args.rest_deck, "rest")
        true_operating_point(os.path.join(rest_folder, "run.log"))
        level = read_level(os.path.join(rest_folder, "operating_point.txt"))

        _, wake_folder = corner.run_bench_deck(args.wake_deck, "wake", {"iref_plain": 1})
        path = os.path.join(wake_folder, "wake.txt")
        table = read_table(path)
        times = column(table, "time", path)
        output = [out - vcm for out, vcm in zip(column(table, "v(xdut.xafe.out)", path),
                                                 column(table, "v(vcm)", path))]
        t_ready, at_ready, worst = deviation(times, column(table, "v(en)", path), column(table, "v(ready)", path),
                                             output, level, vcore)
    except (MeasureError, OSError) as problem:
        print(f"wake_plain: {problem}", file=sys.stderr)
        return 1
    emit("t_ready_us", t_ready * 1e6)
    emit("rest_mv", level * 1e3)
    emit("ready_mv", at_ready * 1e3)
    emit("deviation_mv", worst * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
