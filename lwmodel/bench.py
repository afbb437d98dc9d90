"""Model bench: fit the channel model at signoff's corner and compare its noise with the channel's .noise."""

import argparse
import json
import math
import os
import sys

import numpy as np

from lwmeas.waves import MeasureError, column, core_supply, crossings, interpolate, read_table
from lwmodel import ModelError, decks, fit
from lwmodel.channel import BAND, Channel, integrate

MICROPHONE_OHM = 400.0
RAMP_SPAN = 0.012
NOISE_MISFIT_DB = 2.0
RESPONSE_MISFIT_DB = 1.0


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the bench runs under signoff")
    return value


def ota_noise(context):
    def deck(guess):
        return decks.OTA_NOISE.format(includes=context["includes"], bias=context["circuit"].bias(guess),
                                      options=decks.OPTIONS)

    decks.run_guessing(deck, "ota_noise", context["folder"])
    table = read_table(os.path.join(context["folder"], "ota_noise.txt"))
    frequencies = np.real(column(table, "frequency"))
    density = np.real(column(table, "inoise_spectrum"))

    # the input pair's capacitance as the loop sees it, inp held and inn driven
    table = read_table(os.path.join(context["folder"], "ota_input.txt"))
    frequency = np.real(column(table, "frequency"))
    current = np.asarray(column(table, "input_current"), dtype=complex)
    if frequency.size != 1:
        raise ModelError("the OTA's input admittance needs exactly one frequency")
    capacitance = abs(current[0].imag) / (2 * math.pi * frequency[0])
    return fit.white_and_flicker(frequencies, density) + (capacitance,)


def responses(context):
    circuit = context["circuit"]

    def deck(guess):
        return decks.STAGE.format(what="gain in each setting, and the noise gain of the OTA's input",
                                  includes=context["includes"], stage_file="gain_stage_probe.spice",
                                  bias=circuit.bias(guess),
                                  stage=circuit.stage("lw_gainstage_probe", " probe={probeset}"),
                                  options=decks.OPTIONS, analyses=circuit.responses())

    with open(os.path.join(context["folder"], "gain_stage_probe.spice"), "w") as handle:
        handle.write(decks.probe_stage(context["root"]))
    decks.run_guessing(deck, "response", context["folder"])

    found = {}
    for name in circuit.settings:
        table = read_table(os.path.join(context["folder"], f"response_{name}.txt"))
        frequencies = np.real(column(table, "frequency"))
        gain = np.asarray(column(table, "gain"), dtype=complex)
        found[name] = fit.band_pass(frequencies, gain)
        if name == "listen":
            listen_frequencies, listen_gain = frequencies, np.abs(gain)
            charge = np.abs(np.asarray(column(table, "charge_current"), dtype=complex))
            cin = fit.at(frequencies, charge, 1e3) / (2 * math.pi * 1e3)

    table = read_table(os.path.join(context["folder"], "response_ota_input.txt"))
    probe_frequencies = np.real(column(table, "frequency"))
    probe_gain = np.abs(np.asarray(column(table, "gain"), dtype=complex))
    network_gain = fit.at(probe_frequencies, probe_gain, 1e3) / fit.at(listen_frequencies, listen_gain, 1e3)
    return found, cin, network_gain


def channel_noise(context):
    circuit = context["circuit"]

    def deck(guess):
        return decks.STAGE.format(what="channel input noise from the microphone source",
                                  includes=context["includes"],
                                  stage_file=os.path.join(context["root"], "spice", "lw_gainstage.spice"),
                                  bias=circuit.bias(guess), stage=circuit.stage("lw_gainstage"),
                                  options=decks.OPTIONS, analyses=decks.NOISE)

    log = decks.run_guessing(deck, "channel_noise", context["folder"])
    table = read_table(os.path.join(context["folder"], "channel_noise.txt"))
    frequencies = np.real(column(table, "frequency"))
    density = np.real(column(table, "inoise_spectrum"))
    return frequencies, density, decks.printed(log, "channel_uvrms")


def comparator_trips(table, logic_high):
    times = column(table, "time")
    difference = column(table, "comparator_input")
    detect = column(table, "v(det)")
    up = crossings(times, detect, logic_high / 2, +1)
    down = crossings(times, detect, logic_high / 2, -1)
    if len(up) != 1 or len(down) != 1 or not up[0] < down[0]:
        raise ModelError(f"the comparator gave {len(up)} rising and {len(down)} falling edges, not one each")
    return interpolate(times, difference, up[0]), interpolate(times, difference, down[0])


def offsets(context, samples):
    """Offset at the comparator's centre, referred to its input, and hysteresis, one pair a sample."""
    with open(context["header"]) as handle:
        header = handle.read()
    found = []
    for seed in range(1, samples + 1):
        header_path = os.path.join(context["folder"], f"header_seed{seed}.spice")
        with open(header_path, "w") as handle:
            handle.write(decks.mismatch_header(header, seed))
        includes = context["includes"].replace(context["header"], header_path)
        def deck(guess):
            return decks.OFFSET.format(seed=seed, includes=includes, bias=context["circuit"].bias(guess),
                                       span=RAMP_SPAN, options=decks.OPTIONS)

        sample_folder = os.path.join(context["folder"], f"offset_seed{seed}")
        os.makedirs(sample_folder, exist_ok=True)
        log = decks.run_guessing(deck, "offset", sample_folder)
        ota = decks.printed(log, "ota_offset")
        rise, fall = comparator_trips(read_table(os.path.join(sample_folder, "comparator.txt")), core_supply())
        found.append(((rise + fall) / 2 - ota, rise - fall))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the channel model at signoff's corner")
    parser.add_argument("--out", default="build/model", help="folder of the fitted parameters")
    parser.add_argument("--samples", type=int, default=5, help="mismatch samples of the offset")
    args = parser.parse_args(argv)
    try:
        if args.samples < 2:
            raise ModelError("a sigma needs at least two samples")
        folder = setting("SIGNOFF_DIR")
        header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
        corner = setting("SIGNOFF_CORNER")
        try:
            temperature = float(setting("SIGNOFF_TEMP"))
        except ValueError:
            raise ModelError("SIGNOFF_TEMP is not a number") from None
        root = os.getcwd()
        context = {"folder": folder, "root": root, "header": header,
                   "includes": decks.includes(header, netlist, root), "circuit": decks.Circuit(root)}

        white, flicker_corner, noise_misfit, ota_input_f = ota_noise(context)
        fitted, cin, network_gain = responses(context)
        # the replica puts the summing node's capacitance on inp too, so the tail
        # moves with half the pair's input and the half that the OTA's deck sees
        # from inn acts once more through inp
        noise_gain = network_gain + 2 * ota_input_f / cin
        frequencies, channel_density, channel_ngspice_uvrms = channel_noise(context)
        samples = offsets(context, args.samples)

        misfits = {"ota_noise": noise_misfit, **{name: found[3] for name, found in fitted.items()}}
        if noise_misfit > NOISE_MISFIT_DB:
            raise ModelError(f"white and flicker noise miss the OTA's spectrum by {noise_misfit:.2f} dB rms")
        for name in fitted:
            if fitted[name][3] > RESPONSE_MISFIT_DB:
                raise ModelError(f"the band-pass misses the {name} response by {fitted[name][3]:.2f} dB rms")

        centres = [centre for centre, _ in samples]
        channel = Channel(
            corner=corner, temperature_c=temperature, gain=fitted["listen"][0],
            fhp_hz={name: found[1] for name, found in fitted.items()}, flp_hz=fitted["listen"][2],
            cin_f=cin, noise_gain=noise_gain, ota_white=white, ota_corner_hz=flicker_corner,
            source_ohm=MICROPHONE_OHM, offset_mean=float(np.mean(centres)),
            offset_sigma=float(np.std(centres, ddof=1)),
            hysteresis=float(np.mean([width for _, width in samples])))

        band = (frequencies >= BAND[0]) & (frequencies <= BAND[1])
        channel_rms = math.sqrt(integrate(frequencies[band], channel_density[band] ** 2))
        model_rms = math.sqrt(integrate(frequencies[band], channel.input_noise(frequencies[band])))
    except (MeasureError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    offset_mean, offset_sigma = channel.input_offset_at_trip()
    figures = {
        "ota_white_nv": white * 1e9,
        "ota_corner_hz": flicker_corner,
        "noise_gain": noise_gain,
        "cin_pf": cin * 1e12,
        "cp_pf": (noise_gain - 1) * cin * 1e12 - channel.cf_f * 1e12,
        "ota_input_pf": ota_input_f * 1e12,
        "gain_db": 20 * math.log10(channel.gain),
        **{("fhp_hz" if name == "listen" else f"fhp_{name}_hz"): value for name, value in channel.fhp_hz.items()},
        "flp_khz": channel.flp_hz / 1e3,
        "offset_in_mean_uv": offset_mean * 1e6,
        "offset_in_sigma_uv": offset_sigma * 1e6,
        "hysteresis_mv": channel.hysteresis * 1e3,
        "channel_uvrms": channel_rms * 1e6,
        "channel_ngspice_uvrms": channel_ngspice_uvrms,
        "model_uvrms": model_rms * 1e6,
        "noise_error_db": 20 * math.log10(model_rms / channel_rms),
    }
    record = {
        "generated": "by python3 -m lwmodel.bench (the model bench); do not edit",
        "channel": channel.to_json(),
        "misfit_db": misfits,
        "offset_samples": [{"seed": seed, "centre_v": centre, "hysteresis_v": width}
                           for seed, (centre, width) in enumerate(samples, start=1)],
        "figures": figures,
    }
    text = json.dumps(record, indent=1) + "\n"
    try:
        for place in (folder, args.out):
            os.makedirs(place, exist_ok=True)
            with open(os.path.join(place, f"{corner}.json"), "w") as handle:
                handle.write(text)
    except OSError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
