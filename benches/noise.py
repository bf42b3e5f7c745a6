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
SPLIT_DATA = "noise_split.data"
SPLIT_TABLE = "noise_split.md"


# Integrate the added body noise over the row's band
def body_figure(folder):
    table = iqmeasure.read_data(str(folder / poly_body.SPECTRUM_FILE), ["frequency", "body"])
    return iqmeasure.integrated_noise(table["frequency"], table["body"])


# Split the output noise by block, for the figures, the plot and a table
def split(folder):
    columns = iqmeasure.read_spectra(str(folder / "spectra.data"))
    freq, density, flicker, closure = iqmeasure.noise_split(columns)
    blocks = iqmeasure.NOISE_BLOCKS
    with open(folder / SPLIT_DATA, "w", encoding="ascii") as handle:
        handle.write(" ".join(("frequency", "total") + blocks) + "\n")
        for index, hertz in enumerate(freq):
            values = [columns["onoise_spectrum"][index]] + [density[block][index] for block in blocks]
            handle.write(" ".join(f"{value:.6e}" for value in [hertz] + values) + "\n")

    figures = iqmeasure.split_figures(freq, density, flicker)
    power = sum(spot * spot for _, spot, _, _ in figures)
    lines = ["| Block | at 1 kHz | share of power | flicker part | 1 kHz to 1 MHz |", "|---|---|---|---|---|"]
    for block, spot, share, band in figures:
        lines.append(f"| {block.replace('_', ' ')} | {spot * 1e9:.1f} nV/rtHz | {100 * spot * spot / power:.1f}% "
                     f"| {100 * share:.0f}% | {band * 1e6:.2f} uVrms |")
    (folder / SPLIT_TABLE).write_text("\n".join(lines) + "\n")
    return [(f"split_{block}_nv", spot * 1e9) for block, spot, _, _ in figures] + [("split_closure_pct", 100 * closure)]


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
        print("noise: splitting the output noise by block", file=sys.stderr, flush=True)
        blocks = split(folder)
    except (poly_body.NetlistError, iqmeasure.MeasureError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures + [("vn_body_uvrms", body * 1e6)] + blocks:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
