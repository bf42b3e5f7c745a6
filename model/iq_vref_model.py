"""iq_vref model runner"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCES = [HERE / "iq_vref_model.sv", HERE / "iq_vref_run.sv"]
BINARY = "iq_vref_run.vvp"
CODES = 16
MID_CODE = 8
REPORT_VDD_V = 1.8
RUN_TIMEOUT_S = 300

# report keys and their field counts
FIELDS = {"corner": 1, "vref": 4, "solve": 5, "tau_s": 2, "startup_s": 1,
          "gain_vos": 1, "noise": 2, "done": 0}


class ModelError(Exception):
    pass


def compile_model(folder):
    folder = Path(folder)
    target = folder / BINARY
    newest = max(source.stat().st_mtime for source in SOURCES)
    if target.exists() and target.stat().st_mtime >= newest:
        return target

    # Compile under a private name and rename, so that runs sharing the folder never load a partial file.
    folder.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(prefix=".compile_", suffix=".vvp", dir=folder)
    os.close(handle)
    command = ["iverilog", "-g2012", "-o", partial] + [str(source) for source in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as exc:
        os.unlink(partial)
        raise ModelError("iverilog is not on PATH") from exc
    if result.returncode != 0:
        os.unlink(partial)
        raise ModelError(f"iverilog failed with exit code {result.returncode}:\n{result.stdout}{result.stderr}")
    os.replace(partial, target)
    return target


def number(text, line_number, line):
    try:
        return float(text)
    except ValueError as exc:
        raise ModelError(f"report line {line_number} has a bad number: {line!r}") from exc


def parse_report(path):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[-1] != "done":
        raise ModelError(f"{path} does not end with 'done', so the run stopped early")

    report = {"vref": {}, "solve": {}, "tau": {}, "noise": []}
    for line_number, line in enumerate(lines, 1):
        fields = line.split(" ")
        key, values = fields[0], fields[1:]
        if key not in FIELDS or len(values) != FIELDS[key]:
            raise ModelError(f"report line {line_number} is not understood: {line!r}")
        if key == "done":
            if line_number != len(lines):
                raise ModelError(f"report line {line_number} is 'done' before the end")
            continue
        if key == "corner":
            report["corner"] = values[0]
            continue

        numbers = [number(text, line_number, line) for text in values]
        if key == "vref":
            temp, vdd, code, volts = numbers
            entry = (temp, vdd, int(code))
            if entry in report["vref"] or code != int(code) or not 0 <= code < CODES:
                raise ModelError(f"report line {line_number} repeats or misplaces a vref entry: {line!r}")
            report["vref"][entry] = volts
        elif key == "solve":
            entry = (numbers[0], numbers[1])
            if entry in report["solve"]:
                raise ModelError(f"report line {line_number} repeats a solve entry: {line!r}")
            report["solve"][entry] = {"v1": numbers[2], "i1": numbers[3], "i3": numbers[4]}
        elif key == "tau_s":
            code = numbers[0]
            if code in report["tau"] or code != int(code) or not 0 <= code < CODES:
                raise ModelError(f"report line {line_number} repeats or misplaces a tau entry: {line!r}")
            report["tau"][int(code)] = numbers[1]
        elif key == "noise":
            report["noise"].append((numbers[0], numbers[1]))
        else:
            name = {"startup_s": "startup", "gain_vos": "gain_vos"}[key]
            if name in report:
                raise ModelError(f"report line {line_number} repeats {key}")
            report[name] = numbers[0]

    # check the grid is whole
    for name in ("corner", "startup", "gain_vos"):
        if name not in report:
            raise ModelError(f"{path} has no {name} line")
    temps = sorted({temp for temp, _ in report["solve"]})
    vdds = sorted({vdd for _, vdd in report["solve"]})
    expected = {(temp, vdd, code) for temp in temps for vdd in vdds for code in range(CODES)}
    if set(report["vref"]) != expected or len(report["solve"]) != len(temps) * len(vdds):
        raise ModelError(f"{path} does not hold every temperature, supply and code")
    if set(report["tau"]) != set(range(CODES)):
        raise ModelError(f"{path} does not hold tau for every code")
    report["temps"] = temps
    report["vdds"] = vdds
    return report


def run(params_path, folder, temps=None, ref_temp=None):
    folder = Path(folder)
    binary = compile_model(folder)
    stem = Path(params_path).stem
    report_path = folder / f"{stem}.report"
    if report_path.exists():
        report_path.unlink()

    # run the model
    command = ["vvp", "-n", str(binary), f"+params={params_path}", f"+out={report_path}"]
    if temps is not None:
        command.append("+temps=" + ",".join(f"{temp:.10g}" for temp in temps))
    if ref_temp is not None:
        command.append(f"+ref_temp={ref_temp:.10g}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError as exc:
        raise ModelError("vvp is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise ModelError(f"the model run took over {RUN_TIMEOUT_S} s") from exc
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model run failed with exit code {result.returncode}:\n{result.stdout}{result.stderr}")
    if not report_path.exists():
        raise ModelError(f"the model run wrote no report {report_path}")
    return parse_report(report_path)


def summary(report):
    vdd = REPORT_VDD_V if REPORT_VDD_V in report["vdds"] else report["vdds"][0]
    lines = [f"corner {report['corner']}"]
    mids = [report["vref"][(temp, vdd, MID_CODE)] for temp in report["temps"]]
    for temp in report["temps"]:
        lines.append(f"  vref at {temp:g} C, {vdd:g} V, code {MID_CODE}: {report['vref'][(temp, vdd, MID_CODE)]:.6f} V")
    lines.append(f"  spread over temperature: {(max(mids) - min(mids)) * 1e3:.3f} mV")
    lines.append(f"  tau at code {MID_CODE}: {report['tau'][MID_CODE] * 1e6:.2f} us")
    lines.append(f"  start-up: {report['startup'] * 1e6:.1f} us")
    lines.append(f"  dVref/dVos: {report['gain_vos']:.4f}")
    for frequency, density in report["noise"]:
        lines.append(f"  noise at {frequency:g} Hz: {density * 1e9:.1f} nV/rtHz")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run the iq_vref real-number model on a parameter file.")
    parser.add_argument("params", help="parameter file")
    parser.add_argument("folder", help="run folder for the compiled model and the report")
    arguments = parser.parse_args()
    try:
        report = run(arguments.params, arguments.folder)
    except ModelError as exc:
        print(f"iq_vref_model: {exc}", file=sys.stderr)
        return 1
    print(summary(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
