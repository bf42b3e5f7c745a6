#!/usr/bin/env python3
# Results table for the README
#
# Reads the values.csv that signoff leaves in its spec folder, for the run with the drawn leaves
# extracted and optionally for one on the schematic, and prints one markdown row for each [[spec]]
# row, with its limit, its worst figure at each locked corner and the worst corner's margin.

import argparse
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")


def load_rows(config):
    rows = []
    for path in (config.parent / "iq_vref.limits.toml", config):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def worst(values, row):
    # the value nearest to failing its bound
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def margin(figure, row):
    # distance to the nearer bound, in percent of that bound
    distances = []
    if "min" in row:
        distances.append((figure - row["min"]) / abs(row["min"]))
    if "max" in row:
        distances.append((row["max"] - figure) / abs(row["max"]))
    return 100 * min(distances)


def read_figures(path):
    figures = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"results_table: unreadable value {record['value']!r} for {record['row']} in {path}")
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    count = sum(len(values) for corners in figures.values() for values in corners.values())
    print(f"results_table: read {count} figures from {path}", file=sys.stderr)
    return figures


def corner_cell(figures, row, corner, missing):
    values = figures.get(row["name"], {}).get(corner)
    # sampled rows with no corner list run at tt alone
    listed = row.get("corners", ["tt"] if "samples" in row else CORNERS)
    if corner not in listed:
        return "n/a", None
    if values:
        figure = worst(values, row)
        return f"{figure:.4g}", figure
    return missing, None


def main():
    parser = argparse.ArgumentParser(description="Print the README results table from signoff runs.")
    parser.add_argument("extracted", help="values.csv of the run with the drawn leaves extracted")
    parser.add_argument("--schematic", help="values.csv of a run on the schematic")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "iq_vref.toml"))
    arguments = parser.parse_args()
    extracted = read_figures(arguments.extracted)
    schematic = read_figures(arguments.schematic) if arguments.schematic else {}

    # one line a row, schematic then extracted at each corner, or extracted alone
    if schematic:
        heads = " | ".join(f"{corner} sch. | {corner} ext." for corner in CORNERS)
    else:
        heads = " | ".join(CORNERS)
    columns = len(heads.split(" | "))
    print(f"| Row | Limit | {heads} | Margin | Status |")
    print("|---|---|" + "---|" * columns + "---|---|")
    for row in load_rows(pathlib.Path(arguments.config)):
        cells, seen, pending = [], [], False
        for corner in CORNERS:
            if schematic:
                text, _ = corner_cell(schematic, row, corner, "not run")
                cells.append(text)
            text, figure = corner_cell(extracted, row, corner, "no figure")
            cells.append(text)
            if figure is not None:
                seen.append(figure)
            elif text == "no figure":
                pending = True
        status, room = "pending", "n/a"
        if seen and not pending:
            inside = all(row.get("min", -float("inf")) <= figure <= row.get("max", float("inf")) for figure in seen)
            status = "met" if inside else "missed"
            room = f"{min(margin(figure, row) for figure in seen):.1f}%"
        if row.get("stretch"):
            status += ", stretch"
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {room} | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
