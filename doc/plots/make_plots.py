#!/usr/bin/env python3
"""Draw the datasheet's curves from the tables that a signoff run leaves.

Usage: python3 doc/plots/make_plots.py [RUN_FOLDER]
RUN_FOLDER defaults to build/signoff/lullwake/spec, the folder of a whole run.
The PNG files beside this script are its output.
"""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from lwmeas.stability import loop_gain  # noqa: E402
from lwmeas.waves import read_table  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def figure():
    plot, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    axis.grid(True, which="both", alpha=0.3)
    return plot, axis


def save(plot, name):
    plot.tight_layout()
    plot.savefig(os.path.join(HERE, name))
    plt.close(plot)


def response(path):
    table = read_table(path)
    return [complex(f).real for f in table["frequency"]], [complex(g) for g in table["gain"]]


def gain(folder):
    frequencies, gains = response(os.path.join(folder, "ac", "tt", "ac.txt"))
    fast_frequencies, fast_gains = response(os.path.join(folder, "ac", "tt_fastset_1", "ac.txt"))
    plot, axis = figure()
    axis.semilogx(frequencies, [20 * math.log10(abs(g)) for g in gains], label="listen")
    axis.semilogx(fast_frequencies, [20 * math.log10(abs(g)) for g in fast_gains], label="fast")
    phases = []
    for g in gains:
        value = math.degrees(math.atan2(g.imag, g.real))
        if phases and value - phases[-1] < -180:
            value += 360
        elif phases and value - phases[-1] > 180:
            value -= 360
        phases.append(value)
    phase = axis.twinx()
    phase.semilogx(frequencies, phases, color="tab:green", linestyle="--", label="phase, listen")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    phase.set_ylabel("phase, listen (deg)")
    axis.legend(loc="lower right")
    axis.set_title("closed-loop gain, microphone source to output, tt")
    save(plot, "gain.png")


def noise(folder):
    table = read_table(os.path.join(folder, "noise", "tt", "noise_density.txt"))
    plot, axis = figure()
    axis.loglog(table["frequency"], [value * 1e9 for value in table["inoise_spectrum"]])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_title("input-referred noise density, tt")
    save(plot, "noise.png")


def follower(folder):
    voltage = read_table(os.path.join(folder, "stb_follower", "tt", "stb_voltage.txt"))
    current = read_table(os.path.join(folder, "stb_follower", "tt", "stb_current.txt"))
    frequencies = [complex(f).real for f in voltage["frequency"]]
    gains = [loop_gain(complex(a), complex(b), complex(c))
             for a, b, c in zip(voltage["v(x)"], voltage["v(y)"], current["i(vprobe)"])]
    plot, axis = figure()
    axis.semilogx(frequencies, [20 * math.log10(abs(g)) for g in gains], label="magnitude (dB)")
    phases = []
    for g in gains:
        value = math.degrees(math.atan2(g.imag, g.real))
        while phases and value - phases[-1] > 180:
            value -= 360
        phases.append(value)
    phase = axis.twinx()
    phase.semilogx(frequencies, phases, color="tab:orange", label="phase (deg)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    axis.set_title("reset follower loop gain, vcm 1.3 V, tt")
    save(plot, "follower.png")


def wake(folder):
    table = read_table(os.path.join(folder, "wake", "tt", "wake.txt"))
    times = [t * 1e6 for t in table["time"]]
    plot, axis = figure()
    axis.plot(times, table["v(xdut.xafe.out)"], label="gain-stage output")
    axis.plot(times, table["v(en)"], label="EN")
    axis.plot(times, table["v(ready)"], label="READY")
    axis.set_xlim(0, 80)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("wake-up from power-down, tt")
    axis.legend(loc="upper left", fontsize=8)
    save(plot, "wake.png")


def channel(folder):
    table = read_table(os.path.join(folder, "channel", "tt", "channel.txt"))
    times = [t * 1e3 for t in table["time"]]
    plot, axis = figure()
    axis.plot(times, table["v(marker)"], label="burst (+1 above, -1 below)")
    axis.plot(times, table["v(wake)"], label="WAKE")
    axis.plot(times, table["v(ready)"], label="READY", alpha=0.6)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("level")
    axis.set_title("channel at vth = 40 mV, tt")
    axis.legend(loc="lower right", fontsize=8)
    save(plot, "channel.png")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "lullwake", "spec")
    for draw in (gain, noise, follower, wake, channel):
        draw(folder)


if __name__ == "__main__":
    main()
