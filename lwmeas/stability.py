"""Loop gain from a double-injection probe (Middlebrook, in Tian's form).

The probe is a voltage source "vprobe x y" in series at the break, with its
positive side x towards the feedback network and y on the amplifier's output,
and a current source that pushes current into x. One AC run drives the voltage
source (the current source off), a second drives the current source.
"""

import cmath
import math
import sys

from lwmeas.waves import MeasureError, column, emit, read_table, signoff_dir


def loop_gain(v_x, v_y, i_probe):
    """Return the loop gain from the two runs at one frequency.

    v_x, v_y: node voltages in the voltage-injection run.
    i_probe: current through the voltage source (x to y) in the
    current-injection run.
    """
    if v_x == 0 or i_probe == 1:
        raise MeasureError("probe gives no voltage on the feedback side")
    t_voltage = -v_y / v_x
    # i_probe runs from x through the source into the amplifier side, and
    # the rest of the injected unit current into the feedback side
    t_current = i_probe / (1 - i_probe)
    denominator = t_voltage + t_current + 2
    if denominator == 0:
        raise MeasureError("loop gain is undefined at this frequency")
    return (t_voltage * t_current - 1) / denominator


def margins(frequencies, gains):
    """Unity-gain frequency and phase margin of a loop gain that falls through one.

    The phase is unwrapped from the lowest frequency, where a negative-feedback
    loop has a positive real loop gain.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("loop gain needs at least two frequencies")
    if abs(gains[0]) <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phases = []
    previous = None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    if abs(phases[0]) > 90:
        raise MeasureError("loop gain at the lowest frequency is not positive: wrong sign of feedback")

    for index in range(1, len(gains)):
        above, below = abs(gains[index - 1]), abs(gains[index])
        if above > 1 >= below:
            share = math.log(above) / (math.log(above) - math.log(below))
            log_f = math.log(frequencies[index - 1]) + share * (
                math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return math.exp(log_f), 180 + phase
    raise MeasureError("loop gain never falls through one")


def from_tables(voltage_path, current_path):
    voltage_run = read_table(voltage_path)
    current_run = read_table(current_path)
    frequencies = [value.real if isinstance(value, complex) else value
                   for value in column(voltage_run, "frequency", voltage_path)]
    v_x = column(voltage_run, "v(x)", voltage_path)
    v_y = column(voltage_run, "v(y)", voltage_path)
    i_probe = column(current_run, "i(vprobe)", current_path)
    if not len(frequencies) == len(v_x) == len(v_y) == len(i_probe):
        raise MeasureError("the two runs have different frequency grids")
    gains = [loop_gain(complex(a), complex(b), complex(c)) for a, b, c in zip(v_x, v_y, i_probe)]
    return margins(frequencies, gains)


def main():
    folder = signoff_dir()
    try:
        ugf, phase_margin = from_tables(f"{folder}/stb_voltage.txt", f"{folder}/stb_current.txt")
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    emit("ugf_hz", ugf)
    emit("pm_deg", phase_margin)
    return 0


if __name__ == "__main__":
    sys.exit(main())
