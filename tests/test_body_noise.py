#!/usr/bin/env python3
# Body noise testbench checks

import itertools
import math
import os
import pathlib
import subprocess
import sys
import tempfile

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import body_noise  # noqa: E402

SCRIPT = ROOT / "scripts" / "body_noise.py"
CASES = ROOT / "tests" / "cases" / "body_noise"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
BOLTZMANN = 1.380649e-23
TEMPERATURES = (27, 105)
CORNERS = {"tt": "nom", "res_high": "high"}
TOLERANCE = 0.02
VERBOSE = "--verbose" in sys.argv

# Instance name and the highest density of the kit alone, relative to sqrt(4kTR)
LONE = {"lone_res": ("xlong", 0.1), "short_res": ("xshort", 0.5)}

# Each resistor gets a copy without the addition in the same run, for the kit's own noise.
# The op runs with 1 nA from a DC sweep so that every noise source stays at 0 A.
DECK = """\
* lone res_xhigh_po noise, {corner}
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/parameters_fet_tt.spice
.include {kit}/parameters_res_{resistor_corner}.spice
.include {kit}/parameters_cap_nom.spice
.include {kit}/models_global.spice
.include {kit}/models_resistors.spice
.include {kit}/models_capacitors.spice
{circuits}
.control
set num_threads=1
foreach celsius {temperatures}
  option temp=$celsius
{analyses}end
.endc
.end
"""

CIRCUIT = """
.include {cell}
{instance} {instance}_with {name}
i{instance}_with 0 {instance}_with dc 0 ac 1
.include {addition}
{instance}_alone {instance}_alone {name}
i{instance}_alone 0 {instance}_alone dc 0 ac 1
"""

ANALYSIS = """\
  dc i{instance}_with 1n 1n 1n
  let resistance = v({instance}_with)/1n
  echo "result $celsius {instance} resistance $&resistance"
  noise v({instance}_with) i{instance}_with dec 10 100 10k
  setplot previous
  let density = onoise_spectrum[10]
  let hertz = frequency[10]
  echo "result $celsius {instance} with $&density $&hertz"
  noise v({instance}_alone) i{instance}_alone dec 10 100 10k
  setplot previous
  let density = onoise_spectrum[10]
  echo "result $celsius {instance} alone $&density"
"""


class Failure(Exception):
    pass


PROBLEMS = (Failure, body_noise.CellError, OSError, subprocess.TimeoutExpired)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=60)


def cell_files(name):
    return sorted((CASES / name).glob("*.spice"))


# Simulate one corner at both temperatures
def simulate_lone(corner, folder):
    circuits = []
    analyses = []
    for name, (instance, _) in LONE.items():
        addition = folder / f"{name}_{corner}_body.spice"
        text, _ = body_noise.generate([CASES / "lone" / f"{name}.spice"], top=name, instance=instance)
        addition.write_text(text)
        circuits.append(CIRCUIT.format(cell=CASES / "lone" / f"{name}.spice", instance=instance, name=name, addition=addition))
        analyses.append(ANALYSIS.format(instance=instance))
    deck = folder / f"lone_{corner}.spice"
    deck.write_text(DECK.format(
        corner=corner,
        kit=KIT,
        resistor_corner=CORNERS[corner],
        circuits="".join(circuits),
        analyses="".join(analyses),
        temperatures=" ".join(str(celsius) for celsius in TEMPERATURES),
    ))
    log = folder / f"lone_{corner}.log"
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=folder)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise Failure(f"ngspice reported a problem (exit {result.returncode})")
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0] == "result":
            values[(int(fields[1]), fields[2], fields[3])] = [float(field) for field in fields[4:]]
    return values


def check_lone(values, name, corner, celsius):
    if isinstance(values, Exception):
        raise Failure(f"simulation failed: {values}")
    instance, alone_limit = LONE[name]
    try:
        resistance = values[(celsius, instance, "resistance")][0]
        density, hertz = values[(celsius, instance, "with")]
        alone = values[(celsius, instance, "alone")][0]
    except (KeyError, ValueError) as error:
        raise Failure(f"missing result {error} in the ngspice output")
    if abs(hertz - 1e3) > 1e-3:
        raise Failure(f"spectrum point is at {hertz} Hz, not 1 kHz")
    expected = math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * resistance)
    error = density / expected - 1
    if VERBOSE:
        print(f"  {name} {corner} {celsius} C: R {resistance:.1f} Ohm, sqrt(4kTR) {expected * 1e9:.4f} nV/rtHz, "
              f"with addition {density * 1e9:.4f} ({error:+.3%}), kit alone {alone * 1e9:.4f}")
    if abs(error) > TOLERANCE:
        raise Failure(f"{density:.4e} V/rtHz is {error:+.2%} from sqrt(4kTR) = {expected:.4e}")
    if alone > alone_limit * expected:
        raise Failure(f"kit alone gives {alone:.4e} V/rtHz, so the body noise is no longer missing")


def check_hierarchy():
    text, count = body_noise.generate(cell_files("hier"), top="hier_top", instance="xdut")
    expected = (CASES / "hier_expected.spice").read_text()
    if text != expected:
        pairs = itertools.zip_longest(text.splitlines(), expected.splitlines(), fillvalue="")
        for number, (got, want) in enumerate(pairs, start=1):
            if got != want:
                raise Failure(f"line {number} is '{got}', expected '{want}'")
    if count != 5:
        raise Failure(f"found {count} resistors, expected 5")


def check_rejected(name, message, folder):
    output = folder / f"{name}.spice"
    result = run_script("--cells", str(CASES / name), "--top", f"{name}_top", "--output", str(output))
    if result.returncode == 0:
        raise Failure("script accepted the input")
    if message not in result.stderr:
        raise Failure(f"message '{result.stderr.strip()}' does not contain '{message}'")
    if output.exists():
        raise Failure("script wrote an output despite the error")


def check_stale(folder):
    output = folder / "hier_body.spice"
    arguments = ["--cells", str(CASES / "hier"), "--top", "hier_top", "--output", str(output)]

    # Check a missing, a fresh and a stale copy
    if run_script(*arguments, "--check").returncode != 1:
        raise Failure("--check passed without an output file")
    if run_script(*arguments).returncode != 0:
        raise Failure("script failed on the test hierarchy")
    fresh = run_script(*arguments, "--check")
    if fresh.returncode != 0:
        raise Failure(f"--check failed on a fresh output: {fresh.stderr.strip()}")
    output.write_text(output.read_text().replace("(40-0.0592)", "(41-0.0592)"))
    stale = run_script(*arguments, "--check")
    if stale.returncode != 1 or "stale" not in stale.stderr:
        raise Failure(f"--check returned {stale.returncode} on a stale output")


def main():
    results = []

    def case(name, check, *arguments):
        try:
            check(*arguments)
        except PROBLEMS as error:
            print(f"FAIL {name}: {error}", flush=True)
            results.append(False)
        else:
            print(f"pass {name}", flush=True)
            results.append(True)

    with tempfile.TemporaryDirectory(prefix="body_noise_") as scratch:
        folder = pathlib.Path(scratch)
        for corner in CORNERS:
            try:
                values = simulate_lone(corner, folder)
            except PROBLEMS as error:
                values = error
            for name in LONE:
                for celsius in TEMPERATURES:
                    case(f"{name} {corner} {celsius}C", check_lone, values, name, corner, celsius)
        case("hierarchy node names", check_hierarchy)
        case("garbled instance line", check_rejected, "garbled", "garbled_top.spice:4: cannot parse", folder)
        case("expression parameter", check_rejected, "expression", "must be a plain number", folder)
        case("missing subcircuit", check_rejected, "missing", "missing_bias is not defined", folder)
        case("check detects stale output", check_stale, folder)

    passed = results.count(True)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
