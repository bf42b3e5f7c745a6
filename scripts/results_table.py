#!/usr/bin/env python3
# Results table for the README
#
# Reads the values.csv that signoff leaves in its spec folder and prints one markdown row for
# each [[spec]] row, with its limit and its worst figure at each locked corner.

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


def main():
    parser = argparse.ArgumentParser(description="Print the README results table from a signoff run.")
    parser.add_argument("values", help="values.csv of the run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "iq_vref.toml"))
    arguments = parser.parse_args()

    # gather the figures by row and corner
    figures = {}
    with open(arguments.values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                print(f"results_table: unreadable value {record['value']!r} for {record['row']}", file=sys.stderr)
                return 1
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    print(f"results_table: read {sum(len(v) for c in figures.values() for v in c.values())} figures", file=sys.stderr)

    # one line a row
    print("| Row | Limit | tt | slow_cold | fast_hot | Status |")
    print("|---|---|---|---|---|---|")
    for row in load_rows(pathlib.Path(arguments.config)):
        cells, seen = [], []
        for corner in CORNERS:
            values = figures.get(row["name"], {}).get(corner)
            # sampled rows with no corner list run at tt alone
            listed = row.get("corners", ["tt"] if "samples" in row else CORNERS)
            if corner not in listed:
                cells.append("n/a")
            elif values:
                figure = worst(values, row)
                seen.append(figure)
                cells.append(f"{figure:.4g}")
            else:
                cells.append("no figure")
        status = "pending"
        if seen and "no figure" not in cells:
            inside = all(row.get("min", -float("inf")) <= figure <= row.get("max", float("inf")) for figure in seen)
            status = "met" if inside else "missed"
        if row.get("stretch"):
            status += ", stretch"
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
