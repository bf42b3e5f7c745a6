"""Real-number model tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
FOLDER = ROOT / "build" / "model_test"
TESTBENCH = FOLDER / "tb_iq_vref_model.vvp"
IDEAL = FOLDER / "ideal.params"

sys.path.insert(0, str(MODEL))
import iq_vref_model as model  # noqa: E402

# broken parameter files and the load error each must give
LOAD_FAILURES = {
    "missing": "cannot open parameter file",
    "truncated": "the file ends before",
    "garbled": "is not a number",
    "extra": "extra line after the last block",
    "misordered": "expected 'amp', found 'mirror'",
    "nonphysical": "n is outside 0.8..1.3",
    "negative": "core resistance is not positive",
    "tap": "tap1 is outside 0..1",
    "heads": "head_share is outside 0..0.05",
}

# same round numbers as the testbench
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
BODY_TC = (-1.47e-3 - 5e-7 * 2000, 2.7e-6)
HEAD_TC = (-4.3e-4, -1.3e-5)
CORE_HEADS = 0.004
FILTER_HEADS = 0.04
FILTER_TAU_S = 50e-6
FILTER_R_OHM = 1e6

REGISTERED = []


def case(function):
    REGISTERED.append(function)
    return function


# Helpers

def run_testbench(name):
    command = ["vvp", "-n", str(TESTBENCH), f"+folder={FOLDER}", f"+case={name}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


# R(temp) / R(27 C) with the kit's TC on heads and body
def kit_scale(temp, heads):
    def factor(celsius):
        return sum(share * (1 + tc1 * (celsius - 25) + tc2 * (celsius - 25) ** 2)
                   for share, (tc1, tc2) in ((heads, HEAD_TC), (1 - heads, BODY_TC)))
    return factor(temp) / factor(27)


# The resistances of the testbench's file follow the kit's TC, and only R1's absolute value matters
def ideal_vref(temp, code):
    vt = BOLTZMANN * (temp + KELVIN) / CHARGE
    emitter = vt * math.log(8) / (30e3 * kit_scale(temp, CORE_HEADS))
    v1 = 0.75 - 1.6e-3 * (temp - 27) + vt * math.log(emitter / 2e-6)
    return (100e3 + 1e3 * code) / 240e3 * (v1 + 240e3 / 30e3 * vt * math.log(8))


def expect_model_error(call, mentions):
    try:
        call()
    except model.ModelError as exc:
        assert mentions in str(exc), f"error {str(exc)!r} does not mention {mentions!r}"
        return
    raise AssertionError("expected a ModelError")


# Testbench

@case
def testbench_compiles():
    FOLDER.mkdir(parents=True, exist_ok=True)
    sources = [MODEL / "iq_vref_model.sv", MODEL / "tb_iq_vref_model.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(TESTBENCH)] + [str(source) for source in sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"iverilog failed:\n{result.stdout}{result.stderr}"


@case
def testbench_solve_matches_closed_form():
    code, output = run_testbench("solve")
    print(output.rstrip(), flush=True)
    assert code == 0, f"testbench exit code {code}"
    assert "tb: pass" in output, "testbench did not report a pass"
    assert IDEAL.exists(), "testbench wrote no ideal.params"


def load_failure(name, mentions):
    def check():
        code, output = run_testbench(name)
        assert code != 0, f"the {name} file loaded, exit code 0:\n{output}"
        assert "was accepted" not in output, output
        assert "iq_vref_model:" in output and mentions in output, f"no load error mentioning {mentions!r}:\n{output}"
    check.__name__ = f"load_fails_on_{name}"
    return check


for failure_name, failure_text in LOAD_FAILURES.items():
    case(load_failure(failure_name, failure_text))


# Wrapper

@case
def wrapper_reads_the_whole_grid():
    report = model.run(str(IDEAL), str(FOLDER / "wrapper"))
    assert report["temps"] == [-40.0, 27.0, 105.0], report["temps"]
    assert report["vdds"] == [1.62, 1.8, 1.98], report["vdds"]
    assert len(report["vref"]) == 3 * 3 * 16
    assert len(report["tau"]) == 16 and len(report["noise"]) == 2
    for temp in report["temps"]:
        for code in (0, 8, 15):
            got = report["vref"][(temp, 1.8, code)]
            assert abs(got - ideal_vref(temp, code)) < 1e-6, f"vref at {temp} C, code {code}: {got} against {ideal_vref(temp, code)}"
    print(f"wrapper: vref at 27 C, 1.8 V, code 8 is {report['vref'][(27.0, 1.8, 8)]:.9f} V", flush=True)


@case
def wrapper_rises_with_code():
    report = model.run(str(IDEAL), str(FOLDER / "wrapper"))
    values = [report["vref"][(27.0, 1.8, code)] for code in range(16)]
    assert all(high > low for low, high in zip(values, values[1:])), values


@case
def wrapper_offset_gain_is_negative():
    # a positive amp_vos_v pulls V2 down, so less PTAT current reaches the string
    report = model.run(str(IDEAL), str(FOLDER / "wrapper"))
    assert report["gain_vos"] < 0, report["gain_vos"]
    print(f"wrapper: gain_vos {report['gain_vos']:.4f}", flush=True)


@case
def wrapper_carries_the_filter_to_minus_40c():
    warm = model.run(str(IDEAL), str(FOLDER / "wrapper"))
    cold = model.run(str(IDEAL), str(FOLDER / "wrapper_cold"), ref_temp=-40.0)
    rtap = 108e3 * kit_scale(-40.0, CORE_HEADS)
    expected = FILTER_TAU_S / FILTER_R_OHM * (FILTER_R_OHM * kit_scale(-40.0, FILTER_HEADS) + rtap)
    assert abs(cold["tau"][8] / expected - 1) < 1e-9, f"tau at -40 C {cold['tau'][8]:.6g} s against {expected:.6g} s"
    bypassed = FILTER_TAU_S / FILTER_R_OHM * rtap
    assert abs(cold["startup"] - (10e-6 + bypassed * math.log(100))) < 1e-12, cold["startup"]
    assert cold["tau"][8] > 1.15 * warm["tau"][8], (cold["tau"][8], warm["tau"][8])
    print(f"wrapper: tau {warm['tau'][8] * 1e6:.2f} us at 27 C, {cold['tau'][8] * 1e6:.2f} us at -40 C", flush=True)


@case
def wrapper_interpolates_temperature():
    report = model.run(str(IDEAL), str(FOLDER / "wrapper"), temps=[0.0, 60.0])
    for temp in (0.0, 60.0):
        got = report["vref"][(temp, 1.8, 8)]
        assert abs(got - ideal_vref(temp, 8)) < 1e-6, f"vref at {temp} C: {got} against {ideal_vref(temp, 8)}"


@case
def wrapper_fails_outside_the_file():
    expect_model_error(lambda: model.run(str(IDEAL), str(FOLDER / "wrapper"), temps=[125.0]), "outside the file")


@case
def wrapper_fails_on_a_garbled_file():
    broken = FOLDER / "wrapper_garbled.params"
    lines = IDEAL.read_text().splitlines()
    lines[18] = "amp zero"
    broken.write_text("\n".join(lines) + "\n")
    expect_model_error(lambda: model.run(str(broken), str(FOLDER / "wrapper")), "is not a number")


@case
def wrapper_rejects_a_cut_report():
    model.run(str(IDEAL), str(FOLDER / "whole"))
    source = (FOLDER / "whole" / "ideal.report").read_text().splitlines()
    report = FOLDER / "cut.report"
    report.write_text("\n".join(source[:-1]) + "\n")
    expect_model_error(lambda: model.parse_report(report), "does not end with 'done'")
    report.write_text("\n".join(source[:5] + ["vref 27 1.8 x 0.6"] + source[5:]) + "\n")
    expect_model_error(lambda: model.parse_report(report), "bad number")


@case
def command_line_prints_a_summary():
    result = subprocess.run([sys.executable, str(MODEL / "iq_vref_model.py"), str(IDEAL), str(FOLDER / "cli")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "vref at 27 C, 1.8 V, code 8" in result.stdout, result.stdout


def main():
    # start from an empty folder
    if FOLDER.exists():
        shutil.rmtree(FOLDER)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"FAIL {tool} is not on PATH", flush=True)
            return 1

    passed = failed = 0
    for function in REGISTERED:
        name = function.__name__
        try:
            function()
        except Exception as exc:
            failed += 1
            print(f"FAIL {name}: {type(exc).__name__}: {exc}", flush=True)
            continue
        passed += 1
        print(f"pass {name}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
