"""Closed-loop gain at 1 kHz and the high-pass corner from an AC sweep."""

import math
import sys

from lwmeas.waves import MeasureError, column, emit, interpolate, read_table, signoff_dir


def gain_and_corner(frequencies, response, at=1e3):
    """Gain in dB at `at`, and the frequency below it where the gain is 3 dB lower."""
    if len(frequencies) != len(response) or len(frequencies) < 2:
        raise MeasureError("response needs at least two frequencies")
    magnitudes = [20 * math.log10(abs(value)) if value != 0 else -400 for value in response]
    log_f = [math.log10(f) for f in frequencies]
    gain = interpolate(log_f, magnitudes, math.log10(at))
    target = gain - 3.0103
    corner = None
    for index in range(len(frequencies) - 1, 0, -1):
        if frequencies[index] > at:
            continue
        if magnitudes[index - 1] < target <= magnitudes[index]:
            share = (target - magnitudes[index - 1]) / (magnitudes[index] - magnitudes[index - 1])
            corner = 10 ** (log_f[index - 1] + share * (log_f[index] - log_f[index - 1]))
            break
    if corner is None:
        raise MeasureError("no high-pass corner inside the sweep")
    return gain, corner


def main():
    folder = signoff_dir()
    try:
        table = read_table(f"{folder}/ac.txt")
        frequencies = [complex(value).real for value in column(table, "frequency")]
        gain, corner = gain_and_corner(frequencies, [complex(value) for value in column(table, "gain")])
    except MeasureError as problem:
        print(f"ac: {problem}", file=sys.stderr)
        return 1
    emit("gain_1k_db", gain)
    emit("fhp_hz", corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
