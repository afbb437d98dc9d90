"""Long records of the channel model, from the parameters that the model bench fitted at each corner."""

import argparse
import math
import os
import sys
import tomllib

import numpy as np
from scipy import signal

from lwmeas.waves import MeasureError
from lwmodel import ModelError
from lwmodel.channel import decide, load, log10_crossing_rate, rises

LIMITS = "signoff/lullwake.limits.toml"
PLOTS = "doc/plots"
RATE = 200e3
SEED = 20240611

# microphone: -38 dBV/Pa, 94 dB SPL is 1 Pa
MICROPHONE_DBV = -38.0
PASCAL_DB_SPL = 94.0


def corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            names = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as problem:
        raise ModelError(f"{path}: no corners ({problem})") from None
    if "tt" not in names:
        raise ModelError(f"{path}: no tt corner")
    return names


def output_noise(channel, count, generator, setting="listen"):
    """A seeded record of the output noise, drawn from the model's spectrum up to RATE/2."""
    frequencies = np.fft.rfftfreq(count, 1 / RATE)
    density = np.zeros_like(frequencies)
    density[1:-1] = channel.input_noise(frequencies[1:-1], setting) * \
        np.abs(channel.transfer(frequencies[1:-1], setting)) ** 2
    scale = np.sqrt(density * count * RATE / 4)
    spectrum = scale * (generator.standard_normal(frequencies.size) + 1j * generator.standard_normal(frequencies.size))
    return np.fft.irfft(spectrum, count)


def peak_volts(level_db_spl):
    return math.sqrt(2) * 10 ** ((MICROPHONE_DBV + level_db_spl - PASCAL_DB_SPL) / 20)


def filtered(channel, waveforms, setting="listen"):
    """The microphone waveforms (last axis time) through the model's gain stage."""
    zeros, poles = [0.0], [-2 * math.pi * channel.high_pass(setting), -2 * math.pi * channel.flp_hz]
    gain = -channel.gain * 2 * math.pi * channel.flp_hz
    sections = signal.zpk2sos(*signal.bilinear_zpk(zeros, poles, gain, RATE))
    return signal.sosfilt(sections, waveforms, axis=-1)


def worst_corner(scores):
    """The corner of the highest score; a score that is not a number counts as the highest."""
    if not scores:
        raise ModelError("no corners to compare")
    return max(scores, key=lambda name: math.inf if math.isnan(scores[name]) else scores[name])


def styles(worst):
    return [("tt", "-")] + [(worst, "--")] * (worst != "tt")


# false triggers


VTH_MV = np.arange(20, 201, 10)
HOUR = 3600.0


def false_trigger_table(channel):
    """log10 of false triggers per hour against vth, offset at its mean and at mean - 3 sigma."""
    variance, mean_square = channel.output_noise_moments()
    rows = []
    for vth in VTH_MV * 1e-3:
        typical = channel.trip_levels(vth)[0]
        low = channel.trip_levels(vth, channel.offset_mean - 3 * channel.offset_sigma)[0]
        rows.append((vth, typical / math.sqrt(variance),
                     log10_crossing_rate(variance, mean_square, typical) + math.log10(HOUR),
                     log10_crossing_rate(variance, mean_square, low) + math.log10(HOUR)))
    return variance, mean_square, rows


def rice_check(channel):
    """Rice's rate against crossings counted in a seeded noise record, without hysteresis.

    The record spans ten periods of the high-pass corner (2 to 60 s), so that
    its variance holds the slow part of the noise that the model's does.
    """
    seconds = min(60.0, max(2.0, 10 / channel.high_pass("listen")))
    variance, mean_square = channel.output_noise_moments(high=RATE / 2)
    record = output_noise(channel, int(seconds * RATE), np.random.default_rng(SEED))
    sigma = math.sqrt(variance)
    rows = []
    for multiple in (2.0, 2.5, 3.0):
        counted = int(rises(decide(record, 0.0, multiple * sigma, 0.0)))
        predicted = 10 ** log10_crossing_rate(variance, mean_square, multiple * sigma) * seconds
        rows.append((multiple, counted, predicted))
    return seconds, rows


def false_trigger(channels, plots):
    tables = {name: false_trigger_table(channel) for name, channel in channels.items()}
    worst = worst_corner({name: table[2][0][3] for name, table in tables.items()})
    print("false triggers in silence, listen setting (model)")
    for name in dict.fromkeys(("tt", worst)):
        variance, mean_square, rows = tables[name]
        channel = channels[name]
        print(f"\ncorner {name}: output noise {math.sqrt(variance) * 1e3:.3f} mVrms, "
              f"rms frequency {math.sqrt(mean_square) / 1e3:.2f} kHz, offset at the comparator "
              f"{channel.offset_mean * 1e3:+.3f} mV mean, {channel.offset_sigma * 1e3:.3f} mV sigma, "
              f"hysteresis {channel.hysteresis * 1e3:.2f} mV")
        print("| vth (mV) | trip / noise sigma | log10 per hour, mean offset | log10 per hour, offset at -3 sigma |")
        print("|---|---|---|---|")
        for vth, margin, typical, low in rows:
            print(f"| {vth * 1e3:.0f} | {margin:.1f} | {typical:.0f} | {low:.0f} |")
    seconds, rows = rice_check(channels["tt"])
    print(f"\nRice's rate against a counted record, tt, no hysteresis, {seconds:.0f} s")
    print("| level / sigma | counted | predicted |")
    print("|---|---|---|")
    for multiple, counted, predicted in rows:
        print(f"| {multiple:.1f} | {counted} | {predicted:.0f} |")
    print(f"\nworst corner: {worst}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for name, style in styles(worst):
        rows = tables[name][2]
        axis.plot(VTH_MV, [row[2] for row in rows], style, color="C0", label=f"{name}, mean offset")
        axis.plot(VTH_MV, [row[3] for row in rows], style, color="C3", label=f"{name}, offset at -3 sigma")
    axis.set_yscale("symlog", linthresh=1)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_xlabel("threshold vth (mV)")
    axis.set_ylabel("log10 of false triggers per hour")
    axis.set_title("false triggers in silence (model, Rice's rate)")
    axis.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(os.path.join(plots, "false_trigger.png"))
    plt.close(plot)


# detection of tone bursts

LEVELS_DB_SPL = np.arange(40, 91, 1)
DETECTION_VTH_MV = (20, 40, 200)
TRIALS = 400
CYCLES = 3
BEFORE = 2e-3
AFTER = 5e-3


def bursts(count, generator):
    """Unit-amplitude tone bursts, CYCLES periods from 100 Hz to 4 kHz, onset at a random phase."""
    frequency = np.exp(generator.uniform(math.log(100), math.log(4e3), count))
    phase = generator.uniform(0, 2 * math.pi, count)
    length = int((BEFORE + CYCLES / 100 + AFTER) * RATE)
    time = np.arange(length) / RATE - BEFORE
    inside = (time >= 0) & (time[None, :] < CYCLES / frequency[:, None])
    return np.where(inside, np.sin(2 * math.pi * frequency[:, None] * time + phase[:, None]), 0.0), frequency


def detection_table(channel, generator):
    """Share of bursts that raise DET, per vth and level."""
    waveforms, frequency = bursts(TRIALS, generator)
    response = filtered(channel, waveforms)
    length = response.shape[-1]
    noise = output_noise(channel, TRIALS * length, generator).reshape(TRIALS, length)
    offset = generator.normal(channel.offset_mean, channel.offset_sigma, TRIALS)
    quiet = int(BEFORE * RATE)
    table = {}
    for vth in DETECTION_VTH_MV:
        if np.any(decide(noise[:, :quiet], 0.0, vth * 1e-3, channel.hysteresis, offset)):
            raise ModelError(f"noise alone raised DET at vth {vth} mV before the bursts")
        table[vth] = [float(np.mean(np.any(decide(peak_volts(level) * response + noise, 0.0, vth * 1e-3,
                                                    channel.hysteresis, offset), axis=-1)))
                      for level in LEVELS_DB_SPL]
    return table


def level_at(shares, share):
    """Lowest level whose detection reaches share, interpolated; nan if none does."""
    shares = np.asarray(shares)
    above = np.nonzero(shares >= share)[0]
    if above.size == 0:
        return math.nan
    index = above[0]
    if index == 0:
        return float(LEVELS_DB_SPL[0])
    low, high = shares[index - 1], shares[index]
    return float(LEVELS_DB_SPL[index - 1] + (share - low) / (high - low))


def detection(channels, plots):
    generator = np.random.default_rng(SEED)
    tables = {name: detection_table(channel, generator) for name, channel in channels.items()}
    worst = worst_corner({name: level_at(table[40], 0.5) for name, table in tables.items()})
    print(f"detection of {CYCLES}-cycle tone bursts, 100 Hz to 4 kHz log-uniform, random onset phase, "
          f"{TRIALS} bursts a level, listen setting, microphone {MICROPHONE_DBV:.0f} dBV/Pa (model)")
    print("\n| corner | vth (mV) | 10 % at (dB SPL) | 50 % at (dB SPL) | 90 % at (dB SPL) | 99 % at (dB SPL) |")
    print("|---|---|---|---|---|---|")
    for name in dict.fromkeys(("tt", worst)):
        for vth in DETECTION_VTH_MV:
            shares = tables[name][vth]
            print(f"| {name} | {vth} | " + " | ".join(f"{level_at(shares, share):.1f}"
                                                     for share in (0.1, 0.5, 0.9, 0.99)) + " |")
    print(f"\nworst corner: {worst}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for name, style in styles(worst):
        for color, vth in enumerate(DETECTION_VTH_MV):
            axis.plot(LEVELS_DB_SPL, tables[name][vth], style, color=f"C{color}", label=f"{name}, vth {vth} mV")
    axis.grid(True, alpha=0.3)
    axis.set_xlabel("burst level (dB SPL)")
    axis.set_ylabel("detection probability")
    axis.set_title(f"detection of {CYCLES}-cycle tone bursts (model)")
    axis.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(os.path.join(plots, "detection.png"))
    plt.close(plot)


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the channel model")
    parser.add_argument("record", choices=("false-trigger", "detection"))
    parser.add_argument("--params", default="build/model", help="folder of the model bench's CORNER.json files")
    parser.add_argument("--plots", default=PLOTS)
    args = parser.parse_args(argv)
    try:
        channels = {name: load(args.params, name) for name in corners()}
        (false_trigger if args.record == "false-trigger" else detection)(channels, args.plots)
    except (MeasureError, OSError) as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
