#!/usr/bin/env python3
# Poly body TC and noise checks

import math
import os
import pathlib
import subprocess
import sys
import tempfile

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import poly_body  # noqa: E402

SCRIPT = ROOT / "scripts" / "poly_body.py"
CASES = ROOT / "tests" / "cases" / "poly_body"
COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
KIT = COMBINED / "continuous"
BOLTZMANN = 1.380649e-23
TEMPERATURES = (-40, 27, 105)
CORNERS = {"tt": "nom", "res_high": "high"}

# Sheet resistance of res_xhigh_po at each resistor corner, from the kit's parameter files
SHEET = {"tt": 2000.0, "res_high": 2300.0}
TOLERANCE = 0.02
VERBOSE = "--verbose" in sys.argv

# Instance name and the highest density of the kit alone, relative to sqrt(4kTR)
LONE = {"lone_res": ("xlong", 0.1), "short_res": ("xshort", 0.5)}

# Bodies below xdut in the counting cases
BODIES = 5
NARROW_BODY = "rbody_xdut_xdiv_x1_x0 nbody_xdut_xdiv_x1_x0 xdut.xdiv.x1.x0.t1 poly_body_tc r=" \
    "{sw_sky130_fd_pr__res_xhigh_po_rs*(12.5-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*(0.69-0.35))}"

HEADER = """\
* kit resistors at {corner}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/parameters_fet_tt.spice
.include {kit}/parameters_res_{resistor_corner}.spice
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
{restore}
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


PROBLEMS = (Failure, poly_body.NetlistError, OSError, subprocess.TimeoutExpired)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=120)


# Find the body of one lone resistor cell
def lone_bodies(name, instance):
    library = poly_body.Library()
    library.read(KIT / "models_resistors.spice", strict=False)
    library.read(CASES / "lone" / f"{name}.spice")
    library.top.append(poly_body.Instance(instance, [instance], name, {}, "test"))
    return poly_body.find_bodies(library, instance)


# Simulate one corner at both temperatures
def simulate_lone(corner, folder):
    circuits = []
    analyses = []
    restore = []
    tc = poly_body.body_tc(SHEET[corner])
    for name, (instance, _) in LONE.items():
        bodies = lone_bodies(name, instance)
        restore += poly_body.tc_control(bodies, tc)
        addition = folder / f"{name}_{corner}_body.spice"
        addition.write_text(poly_body.render(bodies, tc, instance))
        circuits.append(CIRCUIT.format(cell=CASES / "lone" / f"{name}.spice", instance=instance, name=name, addition=addition))
        analyses.append(ANALYSIS.format(instance=instance))
    deck = folder / f"lone_{corner}.spice"
    deck.write_text(DECK.format(
        corner=corner,
        kit=KIT,
        resistor_corner=CORNERS[corner],
        circuits="".join(circuits),
        analyses="".join(analyses),
        restore="\n".join(restore),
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


# Kit's formula for the lone resistor: two heads and the body, each with its own TC about 25 C
HEAD_TC = (-4.3e-4, -1.3e-5)
BODY_TC2 = 2.7e-6
TC_TEMPERATURES = (-40, 25, 105)
TC_TOLERANCE = 1e-3

TC_DECK = """\
* lone res_xhigh_po TC
xdut a lone_res
ia 0 a dc 1n
.control
foreach celsius {temperatures}
  option temp=$celsius
  op
  let resistance = v(a)/1n
  let head = @r.xdut.xbody.rend1[resistance]
  echo "result $celsius $&resistance $&head"
end
.endc
.end
"""


# Read the resistance and head value echoed at each temperature
def resistance_results(output):
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "result":
            values[int(float(fields[1]))] = (float(fields[2]), float(fields[3]))
    if sorted(values) != sorted(TC_TEMPERATURES):
        raise Failure(f"results at {sorted(values)} C, expected {list(TC_TEMPERATURES)}")
    return values


def kit_resistance(total_25, head_25, sheet, celsius):
    delta = celsius - 25.0
    body_tc1 = -1.47e-3 - 5e-7 * sheet
    heads = 2 * head_25 * (1 + HEAD_TC[0] * delta + HEAD_TC[1] * delta ** 2)
    body = (total_25 - 2 * head_25) * (1 + body_tc1 * delta + BODY_TC2 * delta ** 2)
    return heads + body


# Simulate the lone resistor through the benches' own restoration, or with a changed TC list
def simulate_tc(corner, folder, variant="restored"):
    run = folder / f"tc_{corner}_{variant}"
    run.mkdir()
    header = run / "header.spice"
    header.write_text(HEADER.format(kit=KIT, combined=COMBINED, corner=corner, resistor_corner=CORNERS[corner]))
    deck = run / "lone_tc.sp"
    deck.write_text(TC_DECK.format(temperatures=" ".join(str(celsius) for celsius in TC_TEMPERATURES)))
    netlist = CASES / "lone" / "lone_res.spice"
    restoration = poly_body.prepare(deck, header, netlist, run, noise=False)
    if restoration.problems:
        raise Failure("; ".join(restoration.problems))
    prologue = restoration.prologue
    if variant == "missing":
        prologue = ["* no TC"]
    elif variant == "doubled":
        tc1, tc2 = poly_body.body_tc(SHEET[corner])
        prologue = poly_body.tc_control(restoration.bodies, (2 * tc1, 2 * tc2 + tc1 ** 2))
    run_deck = run / "run.sp"
    run_deck.write_text(poly_body.compose(deck, header, netlist, None, prologue=prologue))
    output = poly_body.ngspice(run_deck, run, run / "run.log", minutes=2)
    return resistance_results(output)


def tc_errors(values, corner):
    total_25, head_25 = values[25]
    return {celsius: values[celsius][0] / kit_resistance(total_25, head_25, SHEET[corner], celsius) - 1
            for celsius in TC_TEMPERATURES}


def check_tc(corner, folder):
    errors = tc_errors(simulate_tc(corner, folder), corner)
    if VERBOSE:
        print("  " + ", ".join(f"{celsius} C {error:+.4%}" for celsius, error in errors.items()))
    worst = max(errors, key=lambda celsius: abs(errors[celsius]))
    if abs(errors[worst]) > TC_TOLERANCE:
        raise Failure(f"resistance at {worst} C is {errors[worst]:+.3%} from the kit's formula")

    # the check must see a missing TC and a TC counted twice
    for variant in ("missing", "doubled"):
        errors = tc_errors(simulate_tc(corner, folder, variant), corner)
        if max(abs(error) for error in errors.values()) <= TC_TOLERANCE:
            raise Failure(f"a {variant} TC stays within {TC_TOLERANCE:.1%} of the kit's formula")


# res_high_po is a plain resistor with a model in the kit, so ngspice keeps its body TC about 30 C
HIGH_PO_TC = (0.514e-3, 0.122e-5, 30.0)

HIGH_PO_DECK = """\
* lone res_high_po TC
xr a 0 0 sky130_fd_pr__res_high_po w=1 l=200
ia 0 a dc 1n
.control
foreach celsius {temperatures}
  option temp=$celsius
  op
  let resistance = v(a)/1n
  let head = @r.xr.rhead[resistance]
  echo "result $celsius $&resistance $&head"
end
.endc
.end
"""


def check_high_po_tc(folder):
    run = folder / "high_po"
    run.mkdir()
    header = run / "header.spice"
    header.write_text(HEADER.format(kit=KIT, combined=COMBINED, corner="tt", resistor_corner=CORNERS["tt"]))
    deck = run / "run.sp"
    deck.write_text(f"* lone res_high_po\n.include {header}\n" +
                    HIGH_PO_DECK.format(temperatures=" ".join(str(celsius) for celsius in TC_TEMPERATURES)).split("\n", 1)[1])
    output = poly_body.ngspice(deck, run, run / "run.log", minutes=2)
    values = resistance_results(output)
    tc1, tc2, tnom = HIGH_PO_TC

    def factor(celsius):
        return 1 + tc1 * (celsius - tnom) + tc2 * (celsius - tnom) ** 2

    total_25, head = values[25]
    body_nominal = (total_25 - head) / factor(25)
    for celsius in TC_TEMPERATURES:
        expected = head + body_nominal * factor(celsius)
        error = values[celsius][0] / expected - 1
        if VERBOSE:
            print(f"  res_high_po {celsius} C: {values[celsius][0]:.1f} Ohm, kit {expected:.1f} ({error:+.4%})")
        if abs(error) > TC_TOLERANCE:
            raise Failure(f"res_high_po at {celsius} C is {error:+.3%} from the kit's formula")
    if abs(values[105][0] / values[-40][0] - 1) < 0.05:
        raise Failure("res_high_po moved by under 5% from -40 to 105 C, so its TC is lost")


# Run the script on a case and read its counts
def count(case, folder, deck="count.sp"):
    header = folder / "header.spice"
    header.write_text(HEADER.format(kit=KIT, combined=COMBINED, corner="tt", resistor_corner=CORNERS["tt"]))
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
    if figures != {"tc_bodies": BODIES, "body_sources": BODIES, "xhigh_bodies": BODIES}:
        raise Failure(f"printed {figures}, expected the TC and {BODIES} sources for {BODIES} bodies")
    if case == "extracted" and NARROW_BODY not in (run / poly_body.SOURCES_FILE).read_text().splitlines():
        raise Failure("the 0.35 um body is not written from the kit's equation at its extracted width")


def check_unplaceable(folder):
    result, figures, _ = count("unplaceable", folder)
    if result.returncode == 0:
        raise Failure("script passed with a body it could not place")
    if figures != {"tc_bodies": BODIES, "body_sources": BODIES - 1, "xhigh_bodies": BODIES}:
        raise Failure(f"printed {figures}, expected {BODIES - 1} sources for {BODIES} bodies")
    if "m=2" not in result.stderr:
        raise Failure(f"message '{result.stderr.strip()}' does not name m=2")


def check_duplicate(folder):
    result, _, _ = count("extracted", folder, deck="duplicate.sp")
    if result.returncode == 0 or "defined more than once" not in result.stderr:
        raise Failure(f"exit {result.returncode}, message '{result.stderr.strip()}'")


def check_missing_node():
    bodies = [poly_body.Body("xdut.xr1", 1.41, 20), poly_body.Body("xdut.xr2", 1.41, 20)]
    listed = {"xdut.xr1", "xdut.x7.x0"}
    nodes = {"xdut.xr1.t1", "xdut.xr1.t2", "xdut.x7.x0.t1", "xdut.x7.x0.t2"}
    placed, found, problems = poly_body.compare(bodies, listed, nodes)
    if (placed, found) != (2, 2):
        raise Failure(f"counted {placed} sources for {found} bodies")
    for expected in ("node xdut.xr2.t1 does not exist", "body xdut.x7.x0 in the simulated circuit was not found"):
        if not any(expected in problem for problem in problems):
            raise Failure(f"no problem reads '{expected}' in {problems}")


def check_expressions():
    scope = {"l": 44.54, "w": poly_body.Unplaced("parameter wres is not known here")}
    cases = {"{2*l}": 89.08, "'l/2'": 22.27, "1.5u": 1.5e-6, "2meg": 2e6, "max(l, 50)": 50.0}
    for text, expected in cases.items():
        value = poly_body.evaluate(text, scope)
        if not math.isclose(value, expected, rel_tol=1e-12):
            raise Failure(f"{text} gave {value}, expected {expected}")
    try:
        poly_body.evaluate("w+1", scope)
    except poly_body.Unplaced:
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

    with tempfile.TemporaryDirectory(prefix="poly_body_") as scratch:
        folder = pathlib.Path(scratch)
        for corner in CORNERS:
            try:
                values = simulate_lone(corner, folder)
            except PROBLEMS as error:
                values = error
            for name in LONE:
                for celsius in TEMPERATURES:
                    case(f"{name} {corner} {celsius}C", check_lone, values, name, corner, celsius)
        for corner in CORNERS:
            case(f"lone resistor TC {corner}", check_tc, corner, folder)
        case("res_high_po keeps its TC", check_high_po_tc, folder)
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
