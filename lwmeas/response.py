"""Closed-loop gain at 1 kHz from an AC sweep."""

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


def main():
    folder = signoff_dir()
    try:
        table = read_table(f"{folder}/ac.txt")
        frequencies = [complex(value).real for value in column(table, "frequency")]
        gain = gain_at(frequencies, [complex(value) for value in column(table, "gain")])
    except MeasureError as problem:
        print(f"ac: {problem}", file=sys.stderr)
        return 1
    emit("gain_1k_db", gain)
    return 0


if __name__ == "__main__":
    sys.exit(main())
