"""Input-referred offset of the channel at the wake threshold.

After the reset opens, a small step at the microphone source gives the gain G
of the same circuit, then a slow falling ramp drives the output up until DET
rises. vos_in = ((out at the DET edge - out at rest) - vth) / G, where rest is
the output before the step, with the source at its quiet level.
"""

import argparse
import sys

from lwmeas.waves import (MeasureError, column, core_supply, crossings, emit, interpolate,
                          read_table, signoff_dir)


def offset(times, source, output, detect, threshold, logic_high, step_at, ramp_at, settle=20e-6):
    """Return (vos_in, gain); step_at and ramp_at are the times the step and ramp begin."""
    if not len(times) == len(source) == len(output) == len(detect):
        raise MeasureError("vectors of unequal length")
    if not step_at + settle < ramp_at <= times[-1]:
        raise MeasureError("step and ramp times do not fit the record")
    before = step_at - 1e-6
    after = ramp_at - 1e-6
    source_step = interpolate(times, source, after) - interpolate(times, source, before)
    if abs(source_step) < 1e-9:
        raise MeasureError("no step at the source")
    gain = -(interpolate(times, output, after) - interpolate(times, output, before)) / source_step
    if gain <= 0:
        raise MeasureError("the stage does not invert")

    edges = [edge for edge in crossings(times, detect, logic_high / 2, +1) if edge > ramp_at]
    if not edges:
        raise MeasureError("DET never rises on the ramp")
    if any(value > logic_high / 2 for t, value in zip(times, detect) if before <= t <= ramp_at):
        raise MeasureError("DET is high before the ramp")
    rest = interpolate(times, output, before)
    trip = interpolate(times, output, edges[0])
    return ((trip - rest) - threshold) / gain, gain


def residue(times, output, release_at, step_at):
    """Output just before the step less the output just before the reset opened."""
    if not release_at < step_at:
        raise MeasureError("the reset must open before the step")
    return interpolate(times, output, step_at - 1e-6) - interpolate(times, output, release_at - 1e-6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset of the channel at the threshold")
    parser.add_argument("--step-us", type=float, required=True)
    parser.add_argument("--ramp-us", type=float, required=True)
    parser.add_argument("--release-us", type=float, required=True)
    args = parser.parse_args(argv)
    folder = signoff_dir()
    try:
        table = read_table(f"{folder}/offset.txt")
        times = column(table, "time")
        threshold_pin = column(table, "v(vth)")
        common = column(table, "v(vcm)")
        threshold = interpolate(times, threshold_pin, args.ramp_us * 1e-6) - interpolate(
            times, common, args.ramp_us * 1e-6)
        output = column(table, "v(xdut.xafe.out)")
        step = residue(times, output, args.release_us * 1e-6, args.step_us * 1e-6)
        vos, gain = offset(times, column(table, "v(source)"), output,
                           column(table, "v(det_in)"), threshold, core_supply(),
                           args.step_us * 1e-6, args.ramp_us * 1e-6)
    except MeasureError as problem:
        print(f"offset: {problem}", file=sys.stderr)
        return 1
    emit("vos_in_mv", vos * 1e3)
    emit("gain", gain)
    emit("residue_mv", step * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
