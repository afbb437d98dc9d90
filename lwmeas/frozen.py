"""Noise frozen by the reset, referred to the output, against the wake-up's 5 mV (estimate from .noise)."""

import argparse
import math
import os
import sys

from lwmeas.wake import wake_figures
from lwmeas.waves import MeasureError, column, core_supply, emit, read_table
from lwmodel import decks

SIGMAS = 3

TRANSFER = """alterparam probeset=1
reset
ac lin 1 1k 1k
let transfer = mag(v(out))
print transfer"""


def at_ready(frozen_in, transfer, ready_error, sigmas=SIGMAS):
    """Return (frozen noise at the output, its `sigmas` multiple plus the error's magnitude).

    frozen_in is the rms difference that the reset freezes between the summing
    nodes, transfer the output step a unit of it gives once the loop has taken
    it up, and ready_error the signed error of the nominal wake-up at READY.
    """
    for name, value in (("frozen noise", frozen_in), ("transfer", transfer), ("error at ready", ready_error)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    if frozen_in <= 0 or transfer <= 0:
        raise MeasureError("frozen noise and transfer must be positive")
    at_output = frozen_in * transfer
    return at_output, sigmas * at_output + abs(ready_error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="frozen noise at the output against the wake-up's band")
    parser.add_argument("--sampled-deck", default="benches/sampled.sp")
    parser.add_argument("--wake-deck", default="benches/wake.sp")
    args = parser.parse_args(argv)
    try:
        corner = decks.Corner()
        folder, root = corner.folder, corner.root
        vcore = core_supply()

        # frozen difference, from .noise of the reset follower
        log, _ = corner.run_bench_deck(args.sampled_deck, "sampled")
        frozen_in = decks.printed(log, "frozen_in_uvrms") * 1e-6

        # output step per volt frozen in series with the OTA's input, reset
        # open: a source between inp and the OTA's non-inverting input
        circuit = decks.Circuit(root)
        with open(os.path.join(folder, "release_stage.spice"), "w") as handle:
            handle.write(decks.probe_stage(root, side="inp"))

        def deck(guess):
            return decks.STAGE.format(what="output step per volt frozen at the OTA's input",
                                      includes=decks.includes(corner.header, corner.netlist, root),
                                      stage_file="release_stage.spice", bias=circuit.bias(guess),
                                      stage=circuit.stage("lw_gainstage_probe", " probe={probeset}"),
                                      options=decks.OPTIONS, analyses=TRANSFER)

        transfer = decks.printed(decks.run_guessing(deck, "transfer", folder), "transfer")

        # nominal wake-up with the hub's reference current
        _, wake_folder = corner.run_bench_deck(args.wake_deck, "wake")
        path = os.path.join(wake_folder, "wake.txt")
        table = read_table(path)
        _, error, _, _ = wake_figures(column(table, "time", path), column(table, "v(en)", path),
                                      column(table, "v(ready)", path), column(table, "v(xdut.xafe.out)", path),
                                      vcore)
        at_output, total = at_ready(frozen_in, transfer, error)
    except (MeasureError, OSError) as problem:
        print(f"frozen: {problem}", file=sys.stderr)
        return 1
    emit("transfer", transfer)
    emit("frozen_out_mvrms", at_output * 1e3)
    emit("ready_error_mv", error * 1e3)
    emit("worst_at_ready_mv", total * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
