"""Closed-loop gain at 1 kHz and high-pass corner from AC sweeps."""

import math
import sys

from lwmeas.waves import MeasureError, column, emit, interpolate, read_table, signoff_dir


def gain_at(frequencies, response, at=1e3):
    """Gain in dB at `at`, interpolated on a log frequency axis."""
    if len(frequencies) != len(response) or len(frequencies) < 2:
        raise MeasureError("response needs at least two frequencies")
    if any(value == 0 for value in response):
        raise MeasureError("response is zero at some frequency")
    magnitudes = [20 * math.log10(abs(value)) for value in response]
    log_f = [math.log10(f) for f in frequencies]
    return interpolate(log_f, magnitudes, math.log10(at))


def high_pass_corner(frequencies, response, reference=1e3):
    """Highest frequency below `reference` where the gain is 3.01 dB under its value there."""
    if len(frequencies) != len(response) or len(frequencies) < 2:
        raise MeasureError("response needs at least two frequencies")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    target = gain_at(frequencies, response, reference) - 10 * math.log10(2)
    below = [(f, 20 * math.log10(abs(value))) for f, value in zip(frequencies, response) if f <= reference]
    for (f_low, g_low), (f_high, g_high) in zip(reversed(below[:-1]), reversed(below[1:])):
        if g_low <= target < g_high:
            return 10 ** interpolate([g_low, g_high], [math.log10(f_low), math.log10(f_high)], target)
    raise MeasureError("the gain does not fall 3 dB inside the sweep")


def sweep(folder, name):
    table = read_table(f"{folder}/{name}")
    frequencies = [complex(value).real for value in column(table, "frequency", name)]
    return frequencies, [complex(value) for value in column(table, "gain", name)]


def main():
    folder = signoff_dir()
    try:
        response = sweep(folder, "ac.txt")
        figures = {
            "gain_1k_db": gain_at(*response),
            "fhp_hz": high_pass_corner(*response),
        }
    except MeasureError as problem:
        print(f"ac: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
