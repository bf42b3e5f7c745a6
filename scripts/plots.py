#!/usr/bin/env python3
# Datasheet plots

import argparse
import dataclasses
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import iqmeasure  # noqa: E402

LIMITS = tomllib.loads((ROOT / "signoff" / "iq_vref.limits.toml").read_text())
STARTUP_WINDOW_US = 400
CORNERS = [corner["name"] for corner in LIMITS["corner"]]
ROWS = {row["name"]: row for row in LIMITS["spec"]}
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
STYLES = ("-", "--", ":", "-.")
SPLIT_CORNER = "fast_hot"
SIZE_IN = (6, 4)
DPI = 100
SIZE_LIMIT_BYTES = 60_000

CONDITION = re.compile(r"_(temp|vdd)_([-+]?[\d.]+)")
SAMPLE = re.compile(r"_sample_(\d+)$")


class MissingInput(Exception):
    pass


class BadInput(Exception):
    pass


@dataclasses.dataclass
class Point:
    corner: str
    temp: float = None
    vdd: float = None
    sample: int = None
    folder: pathlib.Path = None

    @property
    def label(self):
        parts = [self.corner]
        if self.temp is not None:
            parts.append(f"{self.temp:g} C")
        if self.vdd is not None:
            parts.append(f"{self.vdd:g} V")
        return ", ".join(parts)


def spec_folder(run):
    for candidate in (run / "spec", run):
        if candidate.is_dir() and any(child.is_dir() for child in candidate.iterdir()):
            return candidate
    raise SystemExit(f"plots: {run} holds no bench folders")


def parse_point(folder):
    name = folder.name
    corner = next((corner for corner in sorted(CORNERS, key=len, reverse=True) if name.startswith(corner)), None)
    if corner is None:
        return None
    point = Point(corner, folder=folder)
    rest = name[len(corner):]
    sample = SAMPLE.search(rest)
    if sample:
        point.sample = int(sample.group(1))
        rest = rest[:sample.start()]
    for key, value in CONDITION.findall(rest):
        setattr(point, key, float(value))
    return point


def bench_points(spec, bench):
    folder = spec / bench
    if not folder.is_dir():
        return []
    points = [parse_point(child) for child in sorted(folder.iterdir()) if child.is_dir()]
    points = [point for point in points if point is not None]
    return sorted(points, key=lambda point: (CORNERS.index(point.corner), point.temp or 0, point.sample or 0))


def read(point, file_name, columns):
    try:
        return iqmeasure.read_data(str(point.folder / file_name), columns)
    except iqmeasure.MeasureError as error:
        raise BadInput(f"{point.folder}: {error}") from None


# One table a locked corner, for the runs without mismatch
def corner_tables(spec, bench, file_name, columns):
    points = [point for point in bench_points(spec, bench) if point.sample is None]
    tables = []
    for point in points:
        if (point.folder / file_name).is_file():
            tables.append((point, read(point, file_name, columns)))
        else:
            print(f"plots: {point.folder} has no {file_name}", file=sys.stderr)
    found = {point.corner for point, _ in tables}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MissingInput(f"{bench}/{file_name} is missing at {', '.join(missing)} under {spec}")
    return tables


def sample_tables(spec, bench, file_name, columns):
    points = [point for point in bench_points(spec, bench) if (point.folder / file_name).is_file()]
    if not points:
        raise MissingInput(f"no {bench}/*/{file_name} under {spec}")
    return [(point, read(point, file_name, columns)) for point in points]


def sorted_pair(xs, ys):
    return iqmeasure.sort_by(xs, ys)


def new_figure(title, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    axes = [row[0] for row in axes]
    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
    return figure, axes


def style_of(point, temperatures):
    return dict(color=COLOURS.get(point.corner), linestyle=STYLES[temperatures.index(point.temp) % len(STYLES)])


def save(figure, axes, out, name, caption):
    for axis in axes:
        if axis.get_legend_handles_labels()[0] and axis.get_legend() is None:
            axis.legend(fontsize=7, loc="best")
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = out / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # keep the pictures small enough to commit
    size = path.stat().st_size
    if size > SIZE_LIMIT_BYTES:
        raise SystemExit(f"plots: {path} is {size} bytes, above {SIZE_LIMIT_BYTES}")
    print(f"plots: wrote {path} ({size // 1000} kB)")


# Plots

def plot_temperature(spec, out, caption):
    tables = corner_tables(spec, "tc", "tc.data", ["temp", "tap"])
    figure, (axis,) = new_figure("Vref at the trim tap against temperature, mid code")
    for point, table in tables:
        temp, tap = sorted_pair(table["temp"], table["tap"])
        axis.plot(temp, tap, marker="o", markersize=3, color=COLOURS.get(point.corner), label=point.label)
    axis.set_xlabel("Temperature (C)", fontsize=9)
    axis.set_ylabel("Vref (V)", fontsize=9)
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.4f"))
    save(figure, [axis], out, "vref_temperature.png", caption)


def plot_noise(spec, out, caption):
    tables = corner_tables(spec, "noise", "noise.data", ["frequency", "onoise"])
    figure, (axis,) = new_figure("Output noise density, mid code, with the regulator input on VREF")
    axis.axvspan(iqmeasure.NOISE_LOW_HZ, iqmeasure.NOISE_HIGH_HZ, color="0.92", label="1 kHz to 1 MHz band")
    for point, table in tables:
        density = [value * 1e9 for value in table["onoise"]]
        axis.loglog(table["frequency"], density, color=COLOURS.get(point.corner), label=point.label)
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("Noise density (nV/rtHz)", fontsize=9)
    save(figure, [axis], out, "noise_density.png", caption)


def plot_noise_split(spec, out, caption):
    blocks = list(iqmeasure.NOISE_BLOCKS)
    tables = corner_tables(spec, "noise", "noise_split.data", ["frequency", "total"] + blocks)
    point, table = next((point, table) for point, table in tables if point.corner == SPLIT_CORNER)
    figure, (axis,) = new_figure(f"Output noise density by block, mid code, {point.label}")
    axis.loglog(table["frequency"], [value * 1e9 for value in table["total"]], color="k", linewidth=1.6,
                label="total")
    for number, block in enumerate(blocks):
        axis.loglog(table["frequency"], [max(value, 1e-12) * 1e9 for value in table[block]],
                    color=f"C{number}", linewidth=1.0, label=block.replace("_", " "))
    axis.set_ylim(1, 3000)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("Noise density (nV/rtHz)", fontsize=9)
    save(figure, [axis], out, "noise_split.png", caption)


def plot_psrr(spec, out, caption):
    tables = corner_tables(spec, "psrr", "psrr.data", ["frequency", "h_mag"])
    figure, (axis,) = new_figure("PSRR against frequency, ripple at the supply source")
    for point, table in tables:
        rejection = [-20 * math.log10(value) for value in table["h_mag"]]
        axis.semilogx(table["frequency"], rejection, color=COLOURS.get(point.corner), label=point.label)
    limit = ROWS["psrr"]["min"]
    axis.plot([iqmeasure.PSRR_HZ], [limit], marker="v", color="0.3", linestyle="none",
              label=f"limit, {limit:g} dB at 10 kHz")
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("PSRR (dB)", fontsize=9)
    save(figure, [axis], out, "psrr.png", caption)


def plot_startup(spec, out, caption):
    tables = corner_tables(spec, "startup", "settle.data", ["time", "vref", "idd"])
    figure, (upper, lower) = new_figure("Start-up after a 10 us supply ramp, mid code", rows=2)
    temperatures = sorted({point.temp for point, _ in tables}, key=lambda temp: (temp is None, temp))
    for point, table in tables:
        time = [moment * 1e6 for moment in table["time"]]
        style = style_of(point, temperatures)
        upper.plot(time, table["vref"], linewidth=1, label=point.label, **style)
        lower.plot(time, [current * 1e6 for current in table["idd"]], linewidth=1, **style)
    upper.set_ylabel("Vref (V)", fontsize=9)
    lower.set_ylabel("Supply current (uA)", fontsize=9)
    lower.set_xlabel("Time (us)", fontsize=9)

    # show the release and the bypass opening rather than the settled tail
    for axis in (upper, lower):
        axis.set_xlim(0, STARTUP_WINDOW_US)
    save(figure, [upper, lower], out, "startup.png", caption)


def plot_trim(spec, out, caption):
    tables = corner_tables(spec, "ladder", "ladder.data", ["code", "vtap"])
    figure, (axis,) = new_figure("Vref at the 16 trim codes, read at the trim tap")
    for point, table in tables:
        code, vtap = sorted_pair(table["code"], table["vtap"])
        axis.plot(code, vtap, marker="o", markersize=3, color=COLOURS.get(point.corner), label=point.label)
    axis.axhline(iqmeasure.VREF_NOMINAL_V, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(iqmeasure.LADDER_CODES))
    axis.set_xlabel("Trim code (TRIM3..TRIM0)", fontsize=9)
    axis.set_ylabel("Vref (V)", fontsize=9)
    save(figure, [axis], out, "trim_codes.png", caption)


def plot_trimmed(spec, out, caption):
    tables = sample_tables(spec, "trimmed", "trimmed.data", ["seed", "best_code", "err_mv", "vref_mid_v"])
    figure, (axis,) = new_figure("Error after trim on the mismatch samples, model's best code")
    for corner in CORNERS:
        chosen = [table for point, table in tables if point.corner == corner]
        if not chosen:
            continue
        untrimmed = [1e3 * (value - iqmeasure.VREF_NOMINAL_V) for table in chosen for value in table["vref_mid_v"]]
        error = [value for table in chosen for value in table["err_mv"]]
        axis.plot(untrimmed, error, marker="o", markersize=4, linestyle="none", color=COLOURS.get(corner), label=corner)
    axis.axhline(ROWS["trimmed"]["max"], color="0.3", linestyle="--", linewidth=0.8, label="limit")
    axis.set_xlabel("Vref at mid code less 0.600 V (mV)", fontsize=9)
    axis.set_ylabel("Error after trim (mV)", fontsize=9)
    save(figure, [axis], out, "trimmed_error.png", caption)


def plot_model(spec, out, caption):
    tables = sample_tables(spec, "model", "model.data", ["temp", "vref_model", "vref_circuit"])
    tables = [(point, table) for point, table in tables if point.sample is None]
    if not tables:
        raise MissingInput(f"model.data under {spec} comes only from mismatch samples")
    figure, (axis,) = new_figure("Vref against temperature, model and transistors, mid code")
    for point, table in tables:
        temp, model, circuit = iqmeasure.sort_by(table["temp"], table["vref_model"], table["vref_circuit"])
        colour = COLOURS.get(point.corner)
        axis.plot(temp, circuit, marker="o", markersize=3, linestyle="none", color=colour)
        axis.plot(temp, model, color=colour, label=point.label)

    # one legend entry a corner, and one a kind of curve in grey
    kinds = [Line2D([], [], color="0.4", marker="o", markersize=3, linestyle="none", label="transistors"),
             Line2D([], [], color="0.4", label="model")]
    handles = axis.get_legend_handles_labels()[0] + kinds
    axis.legend(handles=handles, fontsize=7, loc="best")
    axis.set_xlabel("Temperature (C)", fontsize=9)
    axis.set_ylabel("Vref (V)", fontsize=9)
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.4f"))
    save(figure, [axis], out, "model_tc.png", caption)


REQUIRED = {"vref_temperature.png": plot_temperature, "noise_density.png": plot_noise,
            "noise_split.png": plot_noise_split, "psrr.png": plot_psrr,
            "startup.png": plot_startup, "trim_codes.png": plot_trim}
OPTIONAL = {"trimmed_error.png": plot_trimmed, "model_tc.png": plot_model}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the bench files of a signoff run.")
    parser.add_argument("run", type=pathlib.Path, help="run folder, holding spec/BENCH/POINT/*.data")
    parser.add_argument("out", type=pathlib.Path, help="folder for the PNG files")
    parser.add_argument("--name", help="run name for the captions (default: the run folder)")
    arguments = parser.parse_args()

    spec = spec_folder(arguments.run)
    caption = f"Run: {arguments.name or arguments.run}"
    arguments.out.mkdir(parents=True, exist_ok=True)
    print(f"plots: reading {spec}")

    # draw every plot, then report the failures together
    failed = []
    for name, plot in (REQUIRED | OPTIONAL).items():
        try:
            plot(spec, arguments.out, caption)
        except MissingInput as error:
            if name in REQUIRED:
                print(f"plots: error: {name}: {error}", file=sys.stderr)
                failed.append(name)
            else:
                print(f"plots: skipped {name}: {error}", file=sys.stderr)
        except BadInput as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failed.append(name)

    if failed:
        print(f"plots: failed {', '.join(failed)}", file=sys.stderr)
        return 1
    print("plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
