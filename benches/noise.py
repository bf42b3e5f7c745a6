#!/usr/bin/env python3
# Output noise bench

import os
import pathlib
import sys

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))
import iqmeasure  # noqa: E402
import poly_body  # noqa: E402
from bench import environment  # noqa: E402

DECK = ROOT / "benches" / "noise.sp"
RUN_NAME = "noise_run"


# Integrate the added body noise over the row's band
def body_figure(folder):
    table = iqmeasure.read_data(str(folder / poly_body.SPECTRUM_FILE), ["frequency", "body"])
    return iqmeasure.integrated_noise(table["frequency"], table["body"])


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        print(f"noise: corner {os.environ.get('SIGNOFF_CORNER', '?')}, netlist {netlist}", file=sys.stderr, flush=True)

        # Run the bench deck with the body noise and TC of every res_xhigh_po
        print("noise: running ngspice", file=sys.stderr, flush=True)
        poly_body.run(DECK, header, netlist, folder, RUN_NAME, noise=True)

        # Read the figures
        figures = iqmeasure.measure("noise", str(folder))
        body = body_figure(folder)
        if not body >= 0:
            raise iqmeasure.MeasureError(f"body noise came out as {body}")
    except (poly_body.NetlistError, iqmeasure.MeasureError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures + [("vn_body_uvrms", body * 1e6)]:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
