"""Input-referred offset and release margin of the channel at the wake threshold."""

import argparse
import sys

from lwmeas.rest import at_level, read_level, true_operating_point
from lwmeas.waves import (MeasureError, column, core_supply, crossings, emit, interpolate,
                          read_table, signoff_dir)


def gain(times, source, output, step_at, ramp_at, settle=20e-6):
    """Gain from the source step at step_at, read just before the ramp at ramp_at."""
    if not len(times) == len(source) == len(output):
        raise MeasureError("vectors of unequal length")
    if not (times[0] < step_at - 1e-6 and step_at + settle < ramp_at <= times[-1]):
        raise MeasureError("step and ramp times do not fit the record")
    before = step_at - 1e-6
    after = ramp_at - 1e-6
    source_step = interpolate(times, source, after) - interpolate(times, source, before)
    if abs(source_step) < 1e-9:
        raise MeasureError("no step at the source")
    value = -(interpolate(times, output, after) - interpolate(times, output, before)) / source_step
    if value <= 0:
        raise MeasureError("the stage does not invert")
    return value


def trips(times, detect, logic_high, ramp_at, turn_at):
    """Times of DET's rise on the falling ramp and its next fall once the ramp has turned."""
    if len(times) != len(detect):
        raise MeasureError("vectors of unequal length")
    half = logic_high / 2
    if any(value > half for t, value in zip(times, detect) if t <= ramp_at):
        raise MeasureError("DET is high before the ramp")
    rises = [edge for edge in crossings(times, detect, half, +1) if edge > ramp_at]
    if not rises or rises[0] > turn_at:
        raise MeasureError("DET does not rise before the ramp turns")
    falls = [edge for edge in crossings(times, detect, half, -1) if edge > rises[0]]
    if not falls:
        raise MeasureError("DET never falls after the ramp turns")
    if falls[0] < turn_at:
        raise MeasureError("DET falls before the ramp turns")
    return rises[0], falls[0]


def offset(times, source, output, detect, threshold, logic_high, step_at, ramp_at, turn_at,
           reference=0.02):
    """Return (vos_in, gain, rest, release margin); output and threshold are against VCM.

    vos_in = ((out at DET's rise - rest) - vth) / G, with rest read before the
    step; the margin is `reference` less (VTH - out at DET's fall) less rest.
    """
    if not len(times) == len(threshold):
        raise MeasureError("vectors of unequal length")
    stage_gain = gain(times, source, output, step_at, ramp_at)
    rise, fall = trips(times, detect, logic_high, ramp_at, turn_at)
    rest = interpolate(times, output, step_at - 1e-6)
    trip = interpolate(times, output, rise) - rest - interpolate(times, threshold, rise)
    release = interpolate(times, threshold, fall) - interpolate(times, output, fall)
    margin = reference - release - rest
    return trip / stage_gain, stage_gain, rest, margin


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset of the channel at the threshold")
    parser.add_argument("--step-us", type=float, required=True)
    parser.add_argument("--ramp-us", type=float, required=True)
    parser.add_argument("--turn-us", type=float, required=True)
    parser.add_argument("--reference-mv", type=float, default=20.0,
                        help="threshold to which the release margin is referred")
    args = parser.parse_args(argv)
    folder = signoff_dir()
    try:
        true_operating_point(f"{folder}/run.log")
        level = read_level(f"{folder}/operating_point.txt")
        table = read_table(f"{folder}/offset.txt")
        at_level(column(table, "time"), column(table, "output"), level,
                 (args.step_us - 1) * 1e-6)
        vos, stage_gain, rest, margin = offset(
            column(table, "time"), column(table, "source_level"), column(table, "output"),
            column(table, "detect"), column(table, "threshold"), core_supply(),
            args.step_us * 1e-6, args.ramp_us * 1e-6, args.turn_us * 1e-6,
            args.reference_mv * 1e-3)
    except MeasureError as problem:
        print(f"offset: {problem}", file=sys.stderr)
        return 1
    emit("vos_in_mv", vos * 1e3)
    emit("release_margin_mv", margin * 1e3)
    emit("rest_mv", rest * 1e3)
    emit("gain", stage_gain)
    return 0


if __name__ == "__main__":
    sys.exit(main())
