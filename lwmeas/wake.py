"""Wake-up time, error at READY and release residue of the gain stage."""

import argparse
import sys

from lwmeas.waves import (MeasureError, column, core_supply, crossings, emit, interpolate, mean,
                          read_table, signoff_dir)


def wake_figures(times, enable, ready, output, logic_high, band=5e-3, watch=100e-6,
                 level_window=20e-6):
    """Return (t_wake, error at ready, ready time, reference).

    READY is its last rising edge, so a run in which the channel drops READY
    and wakes again is judged on the second wake-up. The reference is the
    output's reset-open operating level, its mean over `level_window` once
    `watch` has passed after READY. t_wake runs from the enable edge to the
    later of READY and the output's last entry into reference +- band before
    the watch ends.
    """
    if not len(times) == len(enable) == len(ready) == len(output):
        raise MeasureError("vectors of unequal length")
    half = logic_high / 2
    enable_edges = crossings(times, enable, half, +1)
    if not enable_edges:
        raise MeasureError("enable never rises")
    start = enable_edges[0]
    ready_edges = [edge for edge in crossings(times, ready, half, +1) if edge > start]
    if not ready_edges:
        raise MeasureError("ready never rises after enable")
    ready_at = ready_edges[-1]
    end = ready_at + watch
    if times[-1] < end + level_window:
        raise MeasureError("the record stops before the watch after ready ends")
    if any(value < half for time, value in zip(times, ready) if ready_at < time <= end + level_window):
        raise MeasureError("ready falls during the watch")
    reference = mean(times, output, end, end + level_window)

    last_entry = None
    previous_inside = None
    for time, value in zip(times, output):
        if time < start or time > end:
            continue
        inside = abs(value - reference) <= band
        if inside and previous_inside is False:
            last_entry = time
        if not inside:
            last_entry = None
        previous_inside = inside
    settled_at = last_entry if last_entry is not None else start
    error = interpolate(times, output, ready_at) - reference
    return max(ready_at, settled_at) - start, error, ready_at, reference


def residue(times, reset, output, logic_high, after=60e-6, before=0.5e-6):
    """Output `after` the last release (reset falling) less the output `before` it."""
    if not len(times) == len(reset) == len(output):
        raise MeasureError("vectors of unequal length")
    releases = crossings(times, reset, logic_high / 2, -1)
    if not releases:
        raise MeasureError("the reset never opens")
    release = releases[-1]
    if release - before < times[0] or release + after > times[-1]:
        raise MeasureError(f"the record does not reach {after * 1e6:g} us after the release")
    return interpolate(times, output, release + after) - interpolate(times, output, release - before)


def rises(times, values, logic_high):
    """Number of rising edges of a logic signal."""
    if len(times) != len(values):
        raise MeasureError("vectors of unequal length")
    return len(crossings(times, values, logic_high / 2, +1))


def active_current(times, supply_current, start, stop):
    """Mean supply current over [start, stop]."""
    return mean(times, supply_current, start, stop)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up figures of the wake bench")
    parser.add_argument("--table", default="wake.txt")
    parser.add_argument("--vcore", type=float)
    args = parser.parse_args(argv)
    folder = signoff_dir()
    try:
        vcore = args.vcore if args.vcore is not None else core_supply()
        table = read_table(f"{folder}/{args.table}")
        times = column(table, "time")
        ready_rises = rises(times, column(table, "v(ready)"), vcore)
        emit("ready_rises", ready_rises)
        if ready_rises == 0:
            print("ready never rises: no wake-up figures")
            return 0
        t_wake, error, ready_at, _ = wake_figures(
            times, column(table, "v(en)"), column(table, "v(ready)"),
            column(table, "v(xdut.xafe.out)"), vcore)
        step = residue(times, column(table, "v(xdut.amp_rst)"), column(table, "v(xdut.xafe.out)"),
                       vcore)
        supply = [-value for value in column(table, "i(vdd)")]
        current = active_current(times, supply, ready_at + 20e-6, ready_at + 90e-6)
    except MeasureError as problem:
        print(f"wake: {problem}", file=sys.stderr)
        return 1
    emit("t_wake_us", t_wake * 1e6)
    emit("err_mv", error * 1e3)
    emit("idd_active_ua", current * 1e6)
    emit("residue_mv", step * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
