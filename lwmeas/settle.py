"""Settling time of the bias outputs after power-down is released."""

import os
import sys

from lwmeas.waves import MeasureError, column, crossings, emit, mean, read_table, signoff_dir

SIGNALS = ("i(vpsense)", "i(vnsense)", "v(vcm)")


def settling_time(times, enable, signals, logic_high, tolerance=0.01, final_window=2e-6):
    """Time from the enable edge until every signal is last outside
    tolerance of its final value, the mean over the record's last
    `final_window`."""
    half = logic_high / 2
    edges = crossings(times, enable, half, +1)
    if not edges:
        raise MeasureError("enable never rises")
    start = edges[0]
    last_outside = start
    for values in signals:
        if len(values) != len(times):
            raise MeasureError("vectors of unequal length")
        final = mean(times, values, times[-1] - final_window, times[-1])
        if final == 0:
            raise MeasureError("a signal settles at zero")
        for time, value in zip(times, values):
            if time >= start and abs(value / final - 1) > tolerance:
                last_outside = max(last_outside, time)
    if last_outside >= times[-1] - final_window:
        raise MeasureError("a signal is still outside its band at the end of the record")
    return last_outside - start


def main():
    folder = signoff_dir()
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if vdd != vdd:
            raise MeasureError("SIGNOFF_VDD is not set")
        table = read_table(f"{folder}/startup.txt")
        times = column(table, "time")
        signals = [column(table, name) for name in SIGNALS]
        t_settle = settling_time(times, column(table, "v(en)"), signals, vdd)
    except MeasureError as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    emit("t_settle_us", t_settle * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
