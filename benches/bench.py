#!/usr/bin/env python3
# Bench runner with the kit's body TC

import os
import pathlib
import re
import sys

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "measure"))
import iqmeasure  # noqa: E402
import poly_body  # noqa: E402

NGSPICE_MINUTES = 25

# A deck that prints its own figures is named with the measurement "printed"
PRINTED = "printed"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


# Take the figures that the deck printed itself
def printed_figures(output):
    figures = [(match.group(1), float(match.group(2))) for match in map(FIGURE.match, output.splitlines()) if match]
    if not figures:
        raise iqmeasure.MeasureError("the deck printed no figure")
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise poly_body.NetlistError(f"{name} is not set, so this bench must be run by signoff")
    return pathlib.Path(value).resolve()


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: bench.py DECK [MEASUREMENT]", file=sys.stderr)
        return 2
    name = arguments[0]
    measurement = arguments[-1]
    deck = ROOT / "benches" / f"{name}.sp"
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        print(f"{measurement}: corner {os.environ.get('SIGNOFF_CORNER', '?')}, deck {deck.name}, netlist {netlist}",
              file=sys.stderr, flush=True)
        if measurement not in iqmeasure.BENCHES and measurement != PRINTED:
            raise iqmeasure.MeasureError(f"no measurement named {measurement}")

        # Run the deck with the body TC put back
        print(f"{measurement}: running ngspice", file=sys.stderr, flush=True)
        poly_body.run(deck, header, netlist, folder, "run", minutes=NGSPICE_MINUTES)

        # Read the figures
        if measurement == PRINTED:
            figures = printed_figures((folder / "run.log").read_text())
        else:
            figures = iqmeasure.measure(measurement, str(folder))
    except (poly_body.NetlistError, iqmeasure.MeasureError, OSError) as error:
        print(f"{measurement}: error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
