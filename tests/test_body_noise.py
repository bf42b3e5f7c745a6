#!/usr/bin/env python3
# Body noise testbench checks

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
COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
KIT = COMBINED / "continuous"
BOLTZMANN = 1.380649e-23
TEMPERATURES = (27, 105)
CORNERS = {"tt": "nom", "res_high": "high"}
TOLERANCE = 0.02
VERBOSE = "--verbose" in sys.argv

# Instance name and the highest density of the kit alone, relative to sqrt(4kTR)
LONE = {"lone_res": ("xlong", 0.1), "short_res": ("xshort", 0.5)}

# Bodies below xdut in the counting cases
BODIES = 5
NARROW_BODY = "rbody_xdut_xdiv_x1_x0 nbody_xdut_xdiv_x1_x0 xdut.xdiv.x1.x0.t1 " \
    "{sw_sky130_fd_pr__res_xhigh_po_rs*(12.5-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*(0.69-0.35))}"

HEADER = """\
* kit resistors at tt
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/parameters_fet_tt.spice
.include {kit}/parameters_res_nom.spice
.include {kit}/parameters_cap_nom.spice
.include {kit}/models_global.spice
.include {kit}/models_resistors.spice
.include {kit}/models_capacitors.spice
.include {combined}/rescap/sky130_fd_pr__model__res.model.spice
"""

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


PROBLEMS = (Failure, body_noise.NetlistError, OSError, subprocess.TimeoutExpired)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=120)


# Place the sources of one lone resistor cell
def lone_sources(name, instance):
    library = body_noise.Library()
    library.read(KIT / "models_resistors.spice", strict=False)
    library.read(CASES / "lone" / f"{name}.spice")
    library.top.append(body_noise.Instance(instance, [instance], name, {}, "test"))
    return body_noise.render(body_noise.find_bodies(library, instance), instance)


# Simulate one corner at both temperatures
def simulate_lone(corner, folder):
    circuits = []
    analyses = []
    for name, (instance, _) in LONE.items():
        addition = folder / f"{name}_{corner}_body.spice"
        addition.write_text(lone_sources(name, instance))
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


# Run the script on a case and read its counts
def count(case, folder, deck="count.sp"):
    header = folder / "header.spice"
    header.write_text(HEADER.format(kit=KIT, combined=COMBINED))
    run = folder / f"{case}_{pathlib.Path(deck).stem}"
    run.mkdir()
    result = run_script("--deck", str(CASES / deck), "--header", str(header),
                        "--netlist", str(CASES / case / "cells.spice"), "--dir", str(run))
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = int(value)
    return result, figures, run


def check_count(case, folder):
    result, figures, run = count(case, folder)
    if result.returncode != 0:
        raise Failure(f"script failed: {result.stderr.strip()}")
    if figures != {"body_sources": BODIES, "xhigh_bodies": BODIES}:
        raise Failure(f"printed {figures}, expected {BODIES} sources for {BODIES} bodies")
    if case == "extracted" and NARROW_BODY not in (run / body_noise.SOURCES_FILE).read_text().splitlines():
        raise Failure("the 0.35 um body is not written from the kit's equation at its extracted width")


def check_unplaceable(folder):
    result, figures, _ = count("unplaceable", folder)
    if result.returncode == 0:
        raise Failure("script passed with a body it could not place")
    if figures != {"body_sources": BODIES - 1, "xhigh_bodies": BODIES}:
        raise Failure(f"printed {figures}, expected {BODIES - 1} sources for {BODIES} bodies")
    if "m=2" not in result.stderr:
        raise Failure(f"message '{result.stderr.strip()}' does not name m=2")


def check_duplicate(folder):
    result, _, _ = count("extracted", folder, deck="duplicate.sp")
    if result.returncode == 0 or "defined more than once" not in result.stderr:
        raise Failure(f"exit {result.returncode}, message '{result.stderr.strip()}'")


def check_missing_node():
    bodies = [body_noise.Body("xdut.xr1", 1.41, 20), body_noise.Body("xdut.xr2", 1.41, 20)]
    listed = {"xdut.xr1", "xdut.x7.x0"}
    nodes = {"xdut.xr1.t1", "xdut.xr1.t2", "xdut.x7.x0.t1", "xdut.x7.x0.t2"}
    placed, found, problems = body_noise.compare(bodies, listed, nodes)
    if (placed, found) != (2, 2):
        raise Failure(f"counted {placed} sources for {found} bodies")
    for expected in ("node xdut.xr2.t1 does not exist", "body xdut.x7.x0 in the simulated circuit was not found"):
        if not any(expected in problem for problem in problems):
            raise Failure(f"no problem reads '{expected}' in {problems}")


def check_expressions():
    scope = {"l": 44.54, "w": body_noise.Unplaced("parameter wres is not known here")}
    cases = {"{2*l}": 89.08, "'l/2'": 22.27, "1.5u": 1.5e-6, "2meg": 2e6, "max(l, 50)": 50.0}
    for text, expected in cases.items():
        value = body_noise.evaluate(text, scope)
        if not math.isclose(value, expected, rel_tol=1e-12):
            raise Failure(f"{text} gave {value}, expected {expected}")
    try:
        body_noise.evaluate("w+1", scope)
    except body_noise.Unplaced:
        return
    raise Failure("an unknown parameter was accepted")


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
        case("schematic bodies counted", check_count, "schematic", folder)
        case("extracted bodies counted", check_count, "extracted", folder)
        case("body in parallel fails", check_unplaceable, folder)
        case("leaf defined twice fails", check_duplicate, folder)
        case("missing node fails", check_missing_node)
        case("parameter expressions", check_expressions)

    passed = results.count(True)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
