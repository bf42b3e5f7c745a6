#!/usr/bin/env python3
# Output noise bench

import os
import pathlib
import subprocess
import sys

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "measure"))
import body_noise  # noqa: E402
import iqmeasure  # noqa: E402

DECK = ROOT / "benches" / "noise.sp"
RUN_DECK = "noise_run.sp"
RUN_LOG = "noise_run.log"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise body_noise.NetlistError(f"{name} is not set, so this bench must be run by signoff")
    return pathlib.Path(value).resolve()


# Integrate the added body noise over the row's band
def body_figure(folder):
    table = iqmeasure.read_data(str(folder / body_noise.SPECTRUM_FILE), ["frequency", "body"])
    return iqmeasure.integrated_noise(table["frequency"], table["body"])


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        print(f"noise: corner {os.environ.get('SIGNOFF_CORNER', '?')}, netlist {netlist}", file=sys.stderr, flush=True)

        # Place the body noise and check it against the circuit
        bodies, sources, problems = body_noise.place_and_check(DECK, header, netlist, folder)
        if problems:
            for problem in problems:
                print(f"noise: error: {problem}", file=sys.stderr)
            return 1

        # Run the bench deck
        print("noise: running ngspice", file=sys.stderr, flush=True)
        deck = folder / RUN_DECK
        deck.write_text(body_noise.compose(DECK, header, netlist, sources, body_noise.spectrum_control(bodies)))
        body_noise.ngspice(deck, folder, folder / RUN_LOG)

        # Read the figures
        figures = iqmeasure.measure("noise", str(folder))
        body = body_figure(folder)
        if not body >= 0:
            raise iqmeasure.MeasureError(f"body noise came out as {body}")
    except (body_noise.NetlistError, iqmeasure.MeasureError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures + [("vn_body_uvrms", body * 1e6)]:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
