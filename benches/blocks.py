#!/usr/bin/env python3
# Block runs for the real-number model

import math
import os
import pathlib
import re
import subprocess
import sys

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import poly_body  # noqa: E402

ERRAMP_CELL = ROOT / "cells" / "iq_erramp.spice"
STARTUP_DECK = ROOT / "benches" / "startup.sp"
PARAMETER_FILE = "iq_vref_params.txt"
FORMAT_VERSION = "2"

DEFAULT_TEMPS = [-40.0, -10.0, 10.0, 27.0, 55.0, 85.0, 105.0]
DEFAULT_VDDS = [1.62, 1.8, 1.98]
REFERENCE_TEMP_C = 27.0
NOISE_TEMP_C = 27.0
FILTER_TEMP_C = 27.0
NOISE_START_HZ = 10.0
NOISE_STOP_HZ = 1e6
NOISE_PER_DECADE = 4
CODES = 16
MID_CODE = 8
NGSPICE_MINUTES = 5

# Tight tolerances, because the fits difference currents a few millivolts apart
TOLERANCES = "reltol=1e-6 abstol=1e-15 vntol=1e-9"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Force coarse currents, then voltages near the operating point
COARSE_LOW_A = 0.5e-6
COARSE_CURRENTS_A = (5.5e-6, 8e-6)
RESISTOR_VOLTAGES_V = (0.1, 0.2)
FIT_STEP_V = 0.003
FIT_CHECK_V = 5e-5
LINEARITY_LIMIT = 5e-3

# Bracket the solver in shares of iref
BRACKET_SHARE = 100.0
OUTER_STEPS = 100
INNER_STEPS = 120

# Size the mirror, amplifier and filter fixtures
DRAIN_STEP_V = 0.02
AMP_SERVO_GAIN = 100
AMP_SERVO_SWING_V = 0.05
SERVO_SETTLE_V = 1e-4
FILTER_CURRENT_A = 10e-9
FILTER_AC_POINTS = 40
FILTER_AGREEMENT = 0.03
RES_RS_AGREEMENT = 1e-3

# Bound every figure
RANGES = {
    "n": (0.9, 1.3),
    "veb1_v": (0.3, 1.0),
    "dveb_v": (0.02, 0.12),
    "r1_ohm": (5e3, 2e5),
    "r2_ohm": (5e4, 1e6),
    "r2p_ohm": (5e4, 1e6),
    "tap1": (0.5, 0.95),
    "tap2": (0.5, 0.95),
    "amp_vos_v": (-0.02, 0.02),
    "vd1_ref_v": (0.3, 0.95),
    "vd3_ref_v": (0.3, 1.2),
    "k2_dvd": (-0.2, 0.2),
    "k3_dvd3": (-0.2, 0.2),
    "k3_dvd1": (-0.2, 0.2),
    "k2_ref": (0.9, 1.1),
    "k3_ref": (0.9, 1.1),
    "rtop_ohm": (5e4, 3e5),
    "rtap_ohm": (1e4, 3e5),
    "iref_a": (1e-7, 2e-5),
    "trise_s": (1e-7, 1e-3),
    "res_rs": (1000.0, 3000.0),
    "filter_r_ohm": (5e5, 5e6),
    "filter_tau_s": (1e-5, 3e-4),
    "filter_c_f": (2e-11, 8e-11),
    "amp_en": (1e-10, 1e-4),
    "mirror_in3": (1e-16, 1e-9),
    "current_a": (1e-7, 3e-5),
    "vg_v": (0.05, 1.9),
}

# Gmin stepping that ends in a solution is counted but accepted, because the amplifier needs it
# at nearly every point and every figure is checked after the run. The transient fallback is not
# accepted, since it can settle in any state. A Newton step that overflows a res_xhigh_po body is
# accepted only when gmin stepping follows it, for the same reason.
LOG_FAILURES = re.compile(r"\berror\b|timestep too small|no convergence|aborted|iteration limit|not converge|"
                          r"transient op|source stepping failed", re.IGNORECASE)
GMIN_STARTED = re.compile(r"starting (dynamic |true )?gmin stepping", re.IGNORECASE)
EXCURSION = re.compile(r"^\s*error: \S+, \S+ out of range for \^\s*$", re.IGNORECASE)
EXCURSION_WHERE = re.compile(r"^\s*in line b\.\S*brbody\s*$", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""


class BlockError(Exception):
    pass


def progress(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


def number(value):
    return f"{value:.10g}"


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + KELVIN) / CHARGE


def check_range(name, value, where=""):
    low, high = RANGES[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise BlockError(f"{name}{where} came out as {value!r}")
    if not low <= value <= high:
        raise BlockError(f"{name}{where} = {value:.6g} lies outside {low:g} to {high:g}")
    return value


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise BlockError(f"cannot read the SPICE number {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# Read ngspice output

def check_log(text, name):
    lines = text.splitlines()
    excursions = 0
    for index, line in enumerate(lines):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if EXCURSION.match(line) and EXCURSION_WHERE.match(following):
            excursions += 1
        elif LOG_FAILURES.search(line):
            raise BlockError(f"ngspice run {name}: {line.strip()}")
    stepped = sum(1 for line in lines if GMIN_STARTED.search(line))
    if excursions > stepped:
        raise BlockError(f"ngspice run {name} overflowed a resistor body {excursions} times and stepped gmin {stepped} times")
    return stepped


def read_printed(text, names, name):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        key = match.group(1).lower()
        if key not in names:
            continue
        if key in values:
            raise BlockError(f"ngspice run {name} printed {key} twice")
        field = match.group(2)
        if not NUMBER.fullmatch(field):
            raise BlockError(f"ngspice run {name} printed {key} = {field}")
        value = float(field)
        if not math.isfinite(value):
            raise BlockError(f"ngspice run {name} printed {key} = {field}")
        values[key] = value
    missing = [key for key in names if key not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise BlockError(f"ngspice run {name} did not print {shown}")
    return values


def read_table(path, columns):
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise BlockError(f"{path} holds no data")
    header = [field.lower() for field in lines[0]]
    absent = [column for column in columns if column not in header]
    if absent:
        raise BlockError(f"{path} has no column {', '.join(absent)}")
    table = {column: [] for column in columns}
    for row, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BlockError(f"{path} line {row} has {len(fields)} fields for {len(header)} columns")
        for column in columns:
            field = fields[header.index(column)]
            if not NUMBER.fullmatch(field) or not math.isfinite(float(field)):
                raise BlockError(f"{path} line {row} gives {column} = {field}")
            table[column].append(float(field))
    return table


# Run ngspice

def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise BlockError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"ngspice ran longer than {NGSPICE_MINUTES} minutes on {deck}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with status {result.returncode} on {deck}, see {log}")
    stepped = check_log(output, name)
    if stepped:
        progress(f"ngspice run {name} started gmin stepping {stepped} times")
    return output


def compose(title, header, netlist, fixture, control, extra_cells=(), prologue=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {cell}" for cell in extra_cells]
    lines += [fixture.strip(), "rtemp probe 0 1", f".options num_threads=1 {TOLERANCES}", ".control"]
    lines += list(prologue)
    lines += ["set numdgt=12", "set wr_singlescale", "set wr_vecnames"]
    lines += control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run a block deck with the kit's body TC put back on every res_xhigh_po below its fixture.
# The bodies are found in the simulated netlist and checked against ngspice's own listing, as the
# whole-circuit benches do, so a body that is missed or named twice stops the block run.
def run_block(folder, name, title, header, netlist, fixture, control, extra_cells=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    listing = compose(title, header, netlist, fixture, ["listing e", "quit 0"], extra_cells)
    survey_deck = folder / f"{name}_survey.sp"
    survey_deck.write_text(listing)
    try:
        library = poly_body.Library()
        library.read(header, strict=False)
        library.read(netlist)
        library.read(survey_deck, top=True)
        bodies = poly_body.find_all_bodies(library)
        tc = poly_body.body_tc(sheet_resistance(header))
        prologue = poly_body.tc_control(bodies, tc, poly_body.circuit_tnom(header, survey_deck))
        listed, _ = poly_body.survey(listing, folder, survey_deck.name, f"{name}_survey.log")
    except poly_body.NetlistError as error:
        raise BlockError(f"block run {name}: {error}") from None
    restored, found, problems = poly_body.compare_tc(bodies, listed)
    if problems:
        raise BlockError(f"block run {name}: " + "; ".join(problems))
    if restored != found:
        raise BlockError(f"block run {name}: TC put back on {restored} of {found} res_xhigh_po bodies")
    if found:
        progress(f"{name}: kit body TC put back on {restored} of {found} res_xhigh_po bodies")
    return ngspice(folder, name, compose(title, header, netlist, fixture, control, extra_cells, prologue))


# Collect operating points and their printed quantities
class Steps:
    def __init__(self):
        self.lines = []
        self.names = []
        self.temperatures = {}
        self.temperature = None

    def op(self, label, temperature, alters, quantities):
        if temperature != self.temperature:
            self.lines.append(f"option temp={number(temperature)}")
            self.temperature = temperature
        for source, value in alters:
            self.lines.append(f"alter {source} dc={number(value)}")
        self.lines.append("op")
        keys = []
        for quantity, expression in list(quantities.items()) + [("temp", "@rtemp[temp]")]:
            key = f"{label}_{quantity}"
            self.lines.append(f"let {key} = {expression}")
            keys.append(key)
        self.lines.append("print " + " ".join(keys))
        self.names += keys
        self.temperatures[f"{label}_temp"] = temperature

    def results(self, output, name):
        values = read_printed(output, self.names, name)
        for key, value in values.items():
            if key in self.temperatures:
                expected = self.temperatures[key]
                if abs(value - expected) > 1e-9:
                    raise BlockError(f"ngspice run {name} ran {key[:-5]} at {value} C, not {expected} C")
        return values


def cell_defined(netlist, cell):
    pattern = re.compile(rf"^\s*\.subckt\s+{cell}\s", re.IGNORECASE | re.MULTILINE)
    return bool(pattern.search(pathlib.Path(netlist).read_text()))


# Read the corner, seed and supply of the header

def header_facts(header):
    text = pathlib.Path(header).read_text()
    facts = {}
    seed = re.search(r"^\s*\.option\s+seed\s*=\s*(\d+)", text, re.IGNORECASE | re.MULTILINE)
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not seed:
        raise BlockError(f"{header} sets no .option seed")
    if not vdd:
        raise BlockError(f"{header} sets no .param vdd")
    facts["seed"] = int(seed.group(1))
    facts["vdd"] = spice_number(vdd.group(1))
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        title = re.fullmatch(r"\*\s*(\S+)(\s+sample\s+\d+)?\s*", text.splitlines()[0] if text.strip() else "")
        if not title:
            raise BlockError(f"SIGNOFF_CORNER is not set and {header} has no '* CORNER' title line")
        corner = title.group(1)
    if not re.fullmatch(r"[\w.-]+", corner):
        raise BlockError(f"corner name {corner!r} cannot be written into the parameter file")
    facts["corner"] = corner
    if os.environ.get("SIGNOFF_SEED") and int(os.environ["SIGNOFF_SEED"]) != facts["seed"]:
        raise BlockError(f"SIGNOFF_SEED {os.environ['SIGNOFF_SEED']} differs from the header's seed {facts['seed']}")
    return facts


# Read the res_xhigh_po sheet resistance from the kit file that the header includes
def sheet_resistance(header):
    try:
        value = poly_body.sheet_resistance(header)
    except poly_body.NetlistError as error:
        raise BlockError(str(error)) from None
    return check_range("res_rs", value)


# Read the supply ramp of the start-up bench
def read_trise(deck=STARTUP_DECK):
    text = pathlib.Path(deck).read_text()
    match = re.search(r"^\s*vsup\s+\S+\s+\S+\s+.*pwl\s*\(\s*0\s+0\s+(\S+)\s+\{vdd\}\s*\)", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BlockError(f"{deck} has no vsup ramp of the form pwl(0 0 TRISE {{vdd}})")
    return check_range("trise_s", spice_number(match.group(1)))


# Fit the core

def fit_diode(voltages, currents, resistance, iref, temperature):
    low, high = (current - voltage / resistance for voltage, current in zip(voltages, currents))
    if not (low > 0 and high > low):
        raise BlockError(f"Q1 emitter currents {low:.4g} and {high:.4g} A at {temperature} C do not rise")
    slope = (voltages[1] - voltages[0]) / math.log(high / low)
    n = slope / thermal_voltage(temperature)
    veb1 = voltages[0] + slope * math.log(iref / low)
    return n, veb1


def fit_branch2(voltages, currents, resistance, n, veb1, iref, temperature):
    slope = n * thermal_voltage(temperature)
    points = []
    for voltage, current in zip(voltages, currents):
        emitter = current - voltage / resistance
        if not emitter > 0:
            raise BlockError(f"Q2 emitter current {emitter:.4g} A at {voltage} V and {temperature} C")
        points.append((emitter, voltage - veb1 - slope * math.log(emitter / iref)))
    (first, y_first), (second, y_second) = points
    if not abs(second - first) > 1e-3 * first:
        raise BlockError(f"Q2 emitter currents at {temperature} C are too close to fit R1")
    r1 = (y_second - y_first) / (second - first)
    return first * r1 - y_first, r1


def veb1_at(core, current, temperature):
    return core["veb1_v"] + core["n"] * thermal_voltage(temperature) * math.log(current / core["iref_a"])


def branch1_current(core, voltage, temperature):
    slope = core["n"] * thermal_voltage(temperature)
    return voltage / core["r2_ohm"] + core["iref_a"] * math.exp((voltage - core["veb1_v"]) / slope)


# Solve for the emitter current of Q2 under R1
def branch2_emitter(core, voltage, temperature):
    slope = core["n"] * thermal_voltage(temperature)
    low, high = math.log(1e-18), math.log(voltage / core["r1_ohm"])
    for _ in range(INNER_STEPS):
        middle = 0.5 * (low + high)
        current = math.exp(middle)
        error = core["veb1_v"] - core["dveb_v"] + slope * math.log(current / core["iref_a"]) + current * core["r1_ohm"] - voltage
        if error > 0:
            high = middle
        else:
            low = middle
    return math.exp(0.5 * (low + high))


def branch2_current(core, voltage, temperature):
    return voltage / core["r2p_ohm"] + branch2_emitter(core, voltage, temperature)


# Solve the model equations at one temperature
def solve_core(core, temperature, amp_vos=0.0, k2_ref=1.0, k2_dvd=0.0):
    def residual(v1):
        v2 = (core["tap1"] * v1 - amp_vos) / core["tap2"]
        i1 = branch1_current(core, v1, temperature)
        i2 = branch2_current(core, v2, temperature)
        return (k2_ref + k2_dvd * (v2 - v1)) * i1 - i2, v2, i1, i2

    # Bracket by Q1 current, because far below iref the residual only reflects the R2/R2' ratio
    # and the zero-current state would take the bisection.
    low = veb1_at(core, core["iref_a"] / BRACKET_SHARE, temperature)
    high = veb1_at(core, core["iref_a"] * BRACKET_SHARE, temperature)
    if not (residual(low)[0] < 0 < residual(high)[0]):
        raise BlockError(f"the model's operating point at {temperature} C is not inside {low:.4f} to {high:.4f} V")
    for _ in range(OUTER_STEPS):
        middle = 0.5 * (low + high)
        if residual(middle)[0] > 0:
            high = middle
        else:
            low = middle
    v1 = 0.5 * (low + high)
    _, v2, i1, i2 = residual(v1)
    return {"v1": v1, "v2": v2, "i1": check_range("current_a", i1, f" at {temperature} C"), "i2": i2}


def interpolate(points, values, at):
    if not points[0] <= at <= points[-1]:
        raise BlockError(f"{at:g} lies outside {points[0]:g} to {points[-1]:g}")
    for index in range(len(points) - 1):
        if points[index] <= at <= points[index + 1]:
            share = (at - points[index]) / (points[index + 1] - points[index])
            return values[index] + share * (values[index + 1] - values[index])
    return values[0]


# Evaluate the full model at one temperature and supply
def model_tap(block, vdd, code, vdds):
    temperature = block["temp"]
    k2 = interpolate(vdds, [row[1] for row in block["vdd"]], vdd)
    k3 = interpolate(vdds, [row[2] for row in block["vdd"]], vdd)
    point = solve_core(block["core"], temperature, block["amp_vos_v"], k2, block["k2_dvd"])
    top = block["rtop_ohm"]
    k3 = (k3 - block["k3_dvd3"] * block["vd3_ref_v"] + block["k3_dvd1"] * (point["v1"] - block["vd1_ref_v"])) \
        / (1 - block["k3_dvd3"] * point["i1"] * top)
    return k3 * point["i1"] * block["rtap_ohm"][code]


# Run iq_core coarsely on forced currents

CORE_FIXTURE = """\
xcore v1 v2 s1 s2 su 0 iq_core
{sources}
.nodeset v(v1)=0.6 v(v2)=0.6
"""


def coarse_core(header, netlist, folder, temps):
    steps = Steps()
    currents = (COARSE_LOW_A,) + COARSE_CURRENTS_A
    for ti, temperature in enumerate(temps):
        for pi, current in enumerate(currents):
            label = f"t{ti}p{pi}"
            steps.op(label, temperature, [("iv1", current), ("iv2", current)],
                     {"v1": "v(v1)", "v2": "v(v2)", "s1": "v(s1)", "s2": "v(s2)"})
    fixture = CORE_FIXTURE.format(sources="iv1 0 v1 dc 1u\niv2 0 v2 dc 1u")
    output = run_block(folder, "core_coarse", "iq_core coarse run", header, netlist, fixture, steps.lines)
    values = steps.results(output, "core_coarse")

    # Fit each temperature roughly, with its own reference current
    cores = []
    for ti, temperature in enumerate(temps):
        point = [{key: values[f"t{ti}p{pi}_{key}"] for key in ("v1", "v2", "s1", "s2")} for pi in range(3)]
        r2 = point[0]["v1"] / COARSE_LOW_A
        r2p = point[0]["v2"] / COARSE_LOW_A
        iref = COARSE_CURRENTS_A[0] - point[1]["v1"] / r2
        n, veb1 = fit_diode([point[1]["v1"], point[2]["v1"]], COARSE_CURRENTS_A, r2, iref, temperature)
        core = {"iref_a": iref, "n": n, "veb1_v": veb1, "r2_ohm": r2, "r2p_ohm": r2p,
                "tap1": point[0]["s1"] / point[0]["v1"], "tap2": point[0]["s2"] / point[0]["v2"]}
        core["dveb_v"], core["r1_ohm"] = fit_branch2([point[1]["v2"], point[2]["v2"]], COARSE_CURRENTS_A, r2p,
                                                     n, veb1, iref, temperature)
        for key in ("n", "veb1_v", "dveb_v", "r1_ohm", "r2_ohm", "r2p_ohm", "tap1", "tap2"):
            check_range(key, core[key], f" (coarse, {temperature} C)")
        cores.append(core)
    return cores


# Run iq_core on forced voltages around the operating point

def fine_core(header, netlist, folder, temps, bias, iref):
    steps = Steps()
    for ti, temperature in enumerate(temps):
        first = [RESISTOR_VOLTAGES_V[0], RESISTOR_VOLTAGES_V[1]]
        v1s = first + [bias[ti]["v1"] - FIT_STEP_V, bias[ti]["v1"] + FIT_STEP_V, bias[ti]["v1"]]
        v2s = first + [bias[ti]["v2"] - FIT_STEP_V, bias[ti]["v2"] + FIT_STEP_V, bias[ti]["v2"]]
        for pi, (v1, v2) in enumerate(zip(v1s, v2s)):
            label = f"t{ti}p{pi}"
            steps.op(label, temperature, [("vv1", v1), ("vv2", v2)],
                     {"v1": "v(v1)", "v2": "v(v2)", "i1": "-i(vv1)", "i2": "-i(vv2)", "s1": "v(s1)", "s2": "v(s2)",
                      "su": "v(su)"})
    fixture = CORE_FIXTURE.format(sources="vv1 v1 0 dc 0.1\nvv2 v2 0 dc 0.1")
    output = run_block(folder, "core", "iq_core block run", header, netlist, fixture, steps.lines)
    values = steps.results(output, "core")

    cores = []
    for ti, temperature in enumerate(temps):
        point = [{key: values[f"t{ti}p{pi}_{key}"] for key in ("v1", "v2", "i1", "i2", "s1", "s2", "su")} for pi in range(5)]
        cores.append(fit_core(point, iref, temperature))
    return cores


def fit_core(point, iref, temperature):
    where = f" at {temperature} C"

    # Fit the resistors with both PNPs off
    r2 = (point[1]["v1"] - point[0]["v1"]) / (point[1]["i1"] - point[0]["i1"])
    r2p = (point[1]["v2"] - point[0]["v2"]) / (point[1]["i2"] - point[0]["i2"])
    for name, value, voltage, current in (("R2", r2, point[1]["v1"], point[1]["i1"]),
                                           ("R2'", r2p, point[1]["v2"], point[1]["i2"])):
        if not abs(voltage / current / value - 1) < LINEARITY_LIMIT:
            raise BlockError(f"{name} at {voltage:.3g} V reads {voltage / current:.6g} Ohm against {value:.6g} Ohm from the slope{where}")
    core = {"iref_a": iref, "r2_ohm": check_range("r2_ohm", r2, where), "r2p_ohm": check_range("r2p_ohm", r2p, where)}

    # Take the taps where the core operates, since the string's voltage coefficient moves them
    core["tap1"] = check_range("tap1", point[4]["s1"] / point[4]["v1"], where)
    core["tap2"] = check_range("tap2", point[4]["s2"] / point[4]["v2"], where)
    core["su_share"] = point[4]["su"] / point[4]["v1"]

    # Fit Q1, then Q2 and R1, and check each on the middle point
    n, veb1 = fit_diode([point[2]["v1"], point[3]["v1"]], [point[2]["i1"], point[3]["i1"]], r2, iref, temperature)
    core["n"] = check_range("n", n, where)
    core["veb1_v"] = check_range("veb1_v", veb1, where)
    dveb, r1 = fit_branch2([point[2]["v2"], point[3]["v2"]], [point[2]["i2"], point[3]["i2"]], r2p, n, veb1, iref, temperature)
    core["dveb_v"] = check_range("dveb_v", dveb, where)
    core["r1_ohm"] = check_range("r1_ohm", r1, where)

    emitter = point[4]["i1"] - point[4]["v1"] / r2
    miss1 = point[4]["v1"] - veb1_at(core, emitter, temperature)
    emitter = point[4]["i2"] - point[4]["v2"] / r2p
    miss2 = point[4]["v2"] - (veb1_at(core, emitter, temperature) - dveb + emitter * r1)
    for branch, miss in (("V1", miss1), ("V2", miss2)):
        if not abs(miss) < FIT_CHECK_V:
            raise BlockError(f"the core fit misses {branch} at the middle point by {miss * 1e3:.3f} mV{where}")
    core["miss_v"] = max(abs(miss1), abs(miss2))
    return core


# Run iq_trim over 16 codes at the operating I3

# TOP is held by a voltage source, set to I3 times rtop from a first run of one code. A current
# source into the string let Newton put hundreds of volts across a step, where the kit's
# res_xhigh_po turns negative.
TRIM_FIXTURE = """\
vsup vdd 0 dc {vdd}
xtrim vdd 0 top out b3 b2 b1 b0 iq_trim
vtop top 0 dc 0.6
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0
.nodeset v(out)=0.6
"""
TRIM_PROBE_V = 0.6
STRING_BODY = "sky130_fd_pr__res_xhigh_po"


# Read the units of the trim string and its TOP and VSS ports from the simulated netlist
def trim_string(netlist):
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^\s*\.subckt\s+iq_trim\s+(.*?)$(.*?)^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BlockError(f"{netlist} defines no iq_trim")
    ports = match.group(1).lower().split()
    if len(ports) != 8:
        raise BlockError(f"iq_trim has {len(ports)} ports, not 8")
    units = []
    for line in match.group(2).splitlines():
        fields = line.lower().split()
        if len(fields) < 5 or not fields[0].startswith("x") or fields[4] != STRING_BODY:
            continue
        sizes = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise BlockError(f"cannot read w and l of {fields[0]} in iq_trim") from None
        units.append((fields[1], fields[2], width, length))
    if not units:
        raise BlockError(f"iq_trim holds no {STRING_BODY}")
    return ports[2], ports[1], units


# Solve the string's node voltages with TOP driven and VSS at zero
def string_voltages(top, vss, conductances, top_v):
    fixed = {top: top_v, vss: 0.0}
    nodes = sorted({node for a, b, _ in conductances for node in (a, b)} - set(fixed))
    index = {node: i for i, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for a, b, g in conductances:
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            row = matrix[index[here]]
            row[index[here]] += g
            if there in index:
                row[index[there]] -= g
            else:
                row[size] += g * fixed[there]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if matrix[pivot][column] == 0:
            raise BlockError(f"the trim string leaves node {nodes[column]} without a path to TOP or VSS")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [x - factor * y for x, y in zip(matrix[row], matrix[column])]
    voltages = {node: matrix[i][size] / matrix[i][i] for i, node in enumerate(nodes)}
    voltages.update(fixed)
    return voltages


# Nodesets for every node inside the trim string, at its share of TOP as the units' L/W divide it.
# With only OUT set, Newton found the kit's negative-resistance state in one code of one
# mismatch sample (design notes, false state of the trim string's block run).
def string_nodesets(netlist, top_v):
    top, vss, units = trim_string(netlist)
    voltages = string_voltages(top, vss, [(a, b, width / length) for a, b, width, length in units], top_v)
    return [f".nodeset v(xtrim.{node})={number(voltages[node])}" for node in sorted(voltages) if node not in (top, vss)]


def trim_deck(header, netlist, folder, name, temps, voltages, codes, vdd):
    steps = Steps()
    for ti, temperature in enumerate(temps):
        for code in codes:
            label = f"t{ti}c{code}"
            bits = [(f"vb{bit}", vdd if code >> bit & 1 else 0.0) for bit in (3, 2, 1, 0)]
            steps.op(label, temperature, [("vtop", voltages[ti])] + bits,
                     {"top": "v(top)", "out": "v(out)", "i": "-i(vtop)"})
    fixture = TRIM_FIXTURE + "\n".join(string_nodesets(netlist, sum(voltages) / len(voltages))) + "\n"
    output = run_block(folder, name, "iq_trim block run", header, netlist, fixture, steps.lines)
    return steps.results(output, name)


def trim_run(header, netlist, folder, temps, bias, vdd):
    probe = trim_deck(header, netlist, folder, "trim_probe", temps, [TRIM_PROBE_V] * len(temps), [0], vdd)
    voltages = []
    for ti, temperature in enumerate(temps):
        rtop = check_range("rtop_ohm", probe[f"t{ti}c0_top"] / probe[f"t{ti}c0_i"], f" (probe, {temperature} C)")
        voltages.append(bias[ti]["i3"] * rtop)
    values = trim_deck(header, netlist, folder, "trim", temps, voltages, range(CODES), vdd)

    results = []
    for ti, temperature in enumerate(temps):
        where = f" at {temperature} C"
        currents = [values[f"t{ti}c{code}_i"] for code in range(CODES)]
        if any(abs(current / bias[ti]["i3"] - 1) > 1e-3 for current in currents):
            raise BlockError(f"the trim string took {min(currents):.6g} to {max(currents):.6g} A, not I3 = {bias[ti]['i3']:.6g} A{where}")
        tops = [values[f"t{ti}c{code}_top"] / current for code, current in zip(range(CODES), currents)]
        taps = [values[f"t{ti}c{code}_out"] / current for code, current in zip(range(CODES), currents)]
        if max(tops) - min(tops) > 1e-4 * max(tops):
            raise BlockError(f"rtop moves with the code from {min(tops):.6g} to {max(tops):.6g} Ohm{where}")
        for code, value in enumerate(taps):
            check_range("rtap_ohm", value, f" of code {code}{where}")
        if any(not later > earlier for earlier, later in zip(taps, taps[1:])):
            raise BlockError(f"rtap does not rise with the code{where}")
        results.append({"rtop_ohm": check_range("rtop_ohm", sum(tops) / CODES, where), "rtap_ohm": taps})
    return results


# Run iq_mirror with every drain held and find VG where D1 takes I1

# VG is a plain source. A servo on D1 made Newton fall back to gmin stepping at most steps and
# once settled with D1 off, so VG is placed from a coarse run and then interpolated.
MIRROR_FIXTURE = """\
vsup vdd 0 dc {vdd} ac 1
vgate vg 0 dc {vg}
xmirror vdd vg d1 d2 d3 iq_mirror
vd1 d1 0 dc 0.6
vd2 d2 0 dc 0.6
vd3 d3 0 dc 0.6
hsense nout 0 vd3 1
"""
GATE_DROPS_V = tuple(0.8 + 0.025 * index for index in range(33))
GATE_STEP_V = 0.002


def mirror_deck(header, netlist, folder, name, cases, vdd, noise_case=None):
    steps = Steps()
    for case in cases:
        steps.op(case["label"], case["temp"], [("vsup", case["vdd"]), ("vgate", case["vg"]), ("vd1", case["d1"]),
                                               ("vd2", case["d2"]), ("vd3", case["d3"])],
                 {"i1": "i(vd1)", "i2": "i(vd2)", "i3": "i(vd3)"})
    control = list(steps.lines)
    if noise_case:
        control += noise_control(noise_case["temp"], [("vsup", noise_case["vdd"]), ("vgate", noise_case["vg"]),
                                                      ("vd1", noise_case["d1"]), ("vd2", noise_case["d2"]),
                                                      ("vd3", noise_case["d3"])],
                                 "v(nout) vsup", "onoise_spectrum", "mirror_noise.data")
    fixture = MIRROR_FIXTURE.format(vdd=number(vdd), vg=number(vdd - 1.2))
    output = run_block(folder, name, "iq_mirror block run", header, netlist, fixture, control)
    return steps.results(output, name) if cases else {}


# Estimate VG for a current from the logarithm of the coarse currents
def gate_estimate(gates, currents, target, where):
    if any(not current > 0 for current in currents):
        raise BlockError(f"the mirror's D1 current is not positive in the coarse run{where}")
    pairs = sorted(zip(currents, gates))
    logs = [math.log(current) for current, _ in pairs]
    goal = math.log(target)
    index = 1
    while index < len(pairs) - 1 and goal > logs[index]:
        index += 1
    share = (goal - logs[index - 1]) / (logs[index] - logs[index - 1])
    if not -1 <= share <= 2:
        raise BlockError(f"the coarse mirror run does not reach I1 = {target:.4g} A{where}")
    return pairs[index - 1][1] + share * (pairs[index][1] - pairs[index - 1][1])


def mirror_run(header, netlist, folder, temps, bias, vdds, header_vdd):
    supplies = sorted(set(vdds) | {header_vdd})
    middle = vdds[len(vdds) // 2]

    # Sweep VG coarsely at each supply
    cases = []
    for ti, temperature in enumerate(temps):
        vd1, vd3 = bias[ti]["vd1"], bias[ti]["vd3"]
        for si, supply in enumerate(supplies):
            for gi, drop in enumerate(GATE_DROPS_V):
                cases.append({"label": f"t{ti}s{si}g{gi}", "temp": temperature, "vdd": supply, "vg": supply - drop,
                              "d1": vd1, "d2": vd1, "d3": vd3})
    coarse = mirror_deck(header, netlist, folder, "mirror_probe", cases, header_vdd)

    # Place two gate voltages around the estimate for every drain setting
    estimates = {}
    cases = []
    for ti, temperature in enumerate(temps):
        vd1, vd3 = bias[ti]["vd1"], bias[ti]["vd3"]
        for si, supply in enumerate(supplies):
            labels = [f"t{ti}s{si}g{gi}" for gi in range(len(GATE_DROPS_V))]
            estimates[ti, supply] = gate_estimate([supply - drop for drop in GATE_DROPS_V],
                                                  [coarse[f"{label}_i1"] for label in labels], bias[ti]["i1"],
                                                  f" at {temperature} C and {supply} V")
        settings = {f"s{si}": (supply, vd1, vd1, vd3) for si, supply in enumerate(supplies)}
        for drain, sign in (("d2", 1), ("d2", -1), ("d3", 1), ("d3", -1), ("d1", 1), ("d1", -1)):
            shift = sign * DRAIN_STEP_V
            tag = f"{drain}{'up' if sign > 0 else 'dn'}"
            settings[tag] = {"d2": (middle, vd1, vd1 + shift, vd3), "d3": (middle, vd1, vd1, vd3 + shift),
                             "d1": (middle, vd1 + shift, vd1 + shift, vd3)}[drain]
        for tag, (supply, d1, d2, d3) in settings.items():
            for side, offset in (("a", -GATE_STEP_V), ("b", GATE_STEP_V)):
                cases.append({"label": f"t{ti}{tag}{side}", "temp": temperature, "vdd": supply,
                              "vg": estimates[ti, supply] + offset, "d1": d1, "d2": d2, "d3": d3})
    fine = mirror_deck(header, netlist, folder, "mirror", cases, header_vdd)

    vdds_of = {f"s{si}": supply for si, supply in enumerate(supplies)}
    vdds_of.update({tag: middle for tag in ("d2up", "d2dn", "d3up", "d3dn", "d1up", "d1dn")})
    results = []
    for ti, temperature in enumerate(temps):
        where = f" at {temperature} C"

        # Interpolate the ratios and VG to I(D1) = I1
        def at_current(tag):
            low, high = fine[f"t{ti}{tag}a_i1"], fine[f"t{ti}{tag}b_i1"]
            share = (bias[ti]["i1"] - low) / (high - low)
            if not -1 <= share <= 2:
                raise BlockError(f"the mirror's D1 current ({low:.5g}, {high:.5g} A) is far from I1 = {bias[ti]['i1']:.5g} A"
                                 f" for {tag}{where}")
            values = {}
            for key in ("i2", "i3"):
                ratio_a = fine[f"t{ti}{tag}a_{key}"] / low
                ratio_b = fine[f"t{ti}{tag}b_{key}"] / high
                values[key] = ratio_a + share * (ratio_b - ratio_a)
            supply = vdds_of[tag]
            values["vg"] = check_range("vg_v", estimates[ti, supply] - GATE_STEP_V + share * 2 * GATE_STEP_V, where)
            return values

        rows = []
        gates = {}
        for si, supply in enumerate(supplies):
            values = at_current(f"s{si}")
            gates[supply] = values["vg"]
            if supply in vdds:
                rows.append([supply, check_range("k2_ref", values["i2"], f" at {supply} V{where}"),
                             check_range("k3_ref", values["i3"], f" at {supply} V{where}")])
        step = 2 * DRAIN_STEP_V
        slope = lambda key, drain: (at_current(f"{drain}up")[key] - at_current(f"{drain}dn")[key]) / step
        results.append({"vd1_ref_v": check_range("vd1_ref_v", bias[ti]["vd1"], where),
                        "vd3_ref_v": check_range("vd3_ref_v", bias[ti]["vd3"], where),
                        "k2_dvd": check_range("k2_dvd", slope("i2", "d2"), where),
                        "k3_dvd3": check_range("k3_dvd3", slope("i3", "d3"), where),
                        "k3_dvd1": check_range("k3_dvd1", slope("i3", "d1"), where),
                        "vdd": rows, "vg_v": gates[header_vdd]})
    return results


def mirror_noise(header, netlist, folder, noise_bias, vdd):
    case = {"temp": noise_bias["temp"], "vdd": vdd, "vg": noise_bias["vg"], "d1": noise_bias["vd1"],
            "d2": noise_bias["vd1"], "d3": noise_bias["vd3"]}
    mirror_deck(header, netlist, folder, "mirror_noise", [], vdd, case)
    return noise_table(folder / "mirror_noise.data", "onoise_spectrum", "mirror_in3")


# Run iq_erramp at its operating VG, loaded as in the circuit

# The start-up is placed on OUT with SENSE and INJ held at their operating levels, because its
# standing pull on VG is carried by the second stage and moves the offset by about 30 uV, which
# is 0.2 mV at the tap. Its own HOLD output is left apart from the amplifier's HOLD.
# The servo sets INP within 50 mV of INN so that OUT sits at the mirror's VG. It also passes
# 1 GOhm onto 10 F, so the noise run sees the amplifier open from 10 Hz up and vin alone drives INP.
ERRAMP_FIXTURE = """\
vsup vdd 0 dc {{vdd}}
vhold hold 0 dc 0
xamp vdd 0 inp inn out out hold iq_erramp
xload vdd out ld1 ld2 ld3 iq_mirror
vl1 ld1 0 dc 0.6
vl2 ld2 0 dc 0.6
vl3 ld3 0 dc 0.6
xstartup vdd 0 out sense inj startup_hold iq_startup
vsense sense 0 dc 0.4
vinj inj 0 dc 0.76
vcm inn 0 dc 0.45
vgref gref 0 dc 1
bservo ns 0 v=v(inn)+{swing}*tanh({gain}*(v(gref)-v(out))/{swing})
rservo ns nf 1g
cservo nf 0 10
vin inp nf dc 0 ac 1
.nodeset v(out)={vg_guess}
"""


def amp_sources(point):
    return [("vcm", point["vcm"]), ("vgref", point["vg"]), ("vl1", point["vd1"]), ("vl2", point["vd1"]),
            ("vl3", point["vd3"]), ("vsense", point["su"]), ("vinj", point["vd1"])]


def erramp_run(header, netlist, folder, temps, bias, header_vdd, noise_bias):
    steps = Steps()
    for ti, temperature in enumerate(temps):
        label = f"t{ti}"
        steps.op(label, temperature, amp_sources(bias[ti]),
                 {"inp": "v(inp)", "inn": "v(inn)", "out": "v(out)"})

    control = list(steps.lines)
    if noise_bias:
        control += noise_control(noise_bias["temp"], amp_sources(noise_bias), "v(out) vin", "inoise_spectrum",
                                 "amp_noise.data")
    extra = [] if cell_defined(netlist, "iq_erramp") else [ERRAMP_CELL]
    fixture = ERRAMP_FIXTURE.format(gain=number(AMP_SERVO_GAIN), swing=number(AMP_SERVO_SWING_V), vg_guess=number(bias[0]["vg"]))
    output = run_block(folder, "erramp", "iq_erramp block run", header, netlist, fixture, control, extra)
    values = steps.results(output, "erramp")

    offsets = []
    for ti, temperature in enumerate(temps):
        where = f" at {temperature} C"
        out = values[f"t{ti}_out"]
        if abs(out - bias[ti]["vg"]) > SERVO_SETTLE_V:
            raise BlockError(f"the amplifier servo left OUT at {out:.6g} V, not {bias[ti]['vg']:.6g} V{where}")
        offsets.append(check_range("amp_vos_v", values[f"t{ti}_inn"] - values[f"t{ti}_inp"], where))

    spectrum = None
    if noise_bias:
        spectrum = noise_table(folder / "amp_noise.data", "inoise_spectrum", "amp_en")
    return offsets, spectrum


def noise_control(temperature, alters, analysis, vector, output):
    lines = [f"option temp={number(temperature)}"]
    lines += [f"alter {source} dc={number(value)}" for source, value in alters]
    lines += [f"noise {analysis} dec {NOISE_PER_DECADE} {number(NOISE_START_HZ)} {number(NOISE_STOP_HZ)}",
              "setplot previous", f"wrdata {output} {vector}"]
    return lines


def noise_frequencies():
    count = NOISE_PER_DECADE * round(math.log10(NOISE_STOP_HZ / NOISE_START_HZ)) + 1
    return [NOISE_START_HZ * 10 ** (index / NOISE_PER_DECADE) for index in range(count)]


def noise_table(path, vector, name):
    table = read_table(path, ["frequency", vector])
    expected = noise_frequencies()
    if len(table["frequency"]) != len(expected):
        raise BlockError(f"{path} holds {len(table['frequency'])} frequencies, expected {len(expected)}")
    for got, want in zip(table["frequency"], expected):
        if abs(got / want - 1) > 1e-6:
            raise BlockError(f"{path} holds {got:g} Hz where {want:g} Hz was expected")
    for frequency, value in zip(table["frequency"], table[vector]):
        check_range(name, value, f" at {frequency:g} Hz")
    return list(zip(expected, table[vector]))


# Run iq_filter for its resistance by DC and its pole by AC, under the regulator's gate load

# Ports of iq_filter in its fixture, with BYPASS tied to VSS so that the switch is open as after start-up
FILTER_PORTS = "in out 0 0"

FILTER_FIXTURE = """\
vin in 0 dc {level} ac 1
xfilter {ports} iq_filter
iload 0 out dc 0
xmreg 0 out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cload out 0 1p
rsheet sheet 0 {{sw_sky130_fd_pr__res_xhigh_po_rs}}
.nodeset v(out)={level}
"""


def filter_run(header, netlist, folder, temperature, level):
    steps = Steps()
    for label, current in (("up", FILTER_CURRENT_A), ("dn", -FILTER_CURRENT_A)):
        steps.op(label, temperature, [("iload", current)],
                 {"in": "v(in)", "out": "v(out)", "sheet": "@rsheet[resistance]"})
    control = steps.lines + ["alter iload dc=0",
                             f"ac dec {FILTER_AC_POINTS} 10 10meg",
                             "let mag = mag(v(out))", "let phase = cph(v(out))",
                             "wrdata filter_ac.data mag phase"]
    fixture = FILTER_FIXTURE.format(level=number(level), ports=FILTER_PORTS)
    output = run_block(folder, "filter", "iq_filter block run", header, netlist, fixture, control)
    values = steps.results(output, "filter")

    resistance = (values["up_out"] - values["dn_out"]) / (2 * FILTER_CURRENT_A)
    check_range("filter_r_ohm", resistance)
    table = read_table(folder / "filter_ac.data", ["frequency", "mag", "phase"])
    tau = filter_tau(table["frequency"], table["mag"], table["phase"])
    check_range("filter_c_f", tau / resistance, " (filter tau over its resistance)")
    return resistance, tau, values["up_sheet"]


# Take the pole from the -3 dB point and check it at 45 degrees
def filter_tau(frequency, magnitude, phase):
    if len(frequency) < 3 or any(not later > earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BlockError("the filter's AC run does not hold rising frequencies")
    if not abs(magnitude[0] - 1) < 1e-3:
        raise BlockError(f"the filter passes {magnitude[0]:.6g} at {frequency[0]:g} Hz, not 1")

    def crossing(values, level):
        for index in range(1, len(values)):
            if values[index - 1] >= level > values[index]:
                share = (values[index - 1] - level) / (values[index - 1] - values[index])
                low, high = math.log(frequency[index - 1]), math.log(frequency[index])
                return math.exp(low + share * (high - low))
        raise BlockError(f"the filter's AC run never falls through {level:.6g}")

    corner = crossing(magnitude, 1 / math.sqrt(2))
    quarter = crossing(phase, -math.pi / 4)
    if abs(corner / quarter - 1) > FILTER_AGREEMENT:
        raise BlockError(f"the filter's -3 dB point ({corner:.6g} Hz) and 45 degree point ({quarter:.6g} Hz) disagree")
    return check_range("filter_tau_s", 1 / (2 * math.pi * corner))


# Share of the kit's head resistance in each block's res_xhigh_po at 25 C

# The model carries each measured resistance to another temperature along the kit's TC, whose
# heads (rend1, rend2) and body differ. The units of the core and of the filter are all of one
# width and nearly one length, so their heads and bodies are summed. The trim string mixes two
# lengths with steps of four units in parallel, so each unit is weighted by the power it takes
# between TOP and VSS. sw_polycd, a few nanometres, is left out of the widths.
HEAD_GROUPS = {"core": "iq_core", "trim": "iq_trim", "filter": "iq_filter"}
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
BODY_LENGTH_CUT_UM = 0.0592
HEAD_SHARE_RANGE = (0.0, 0.05)


# Both heads and the body of one unit at 25 C, from the kit's equations
def unit_resistances(width, length, rs):
    narrow = poly_body.body_width(width)
    return 2 * HEAD_OHM_UM / (narrow + HEAD_WIDTH_UM), rs * (length - BODY_LENGTH_CUT_UM) / narrow


def checked_share(share, cell):
    if not HEAD_SHARE_RANGE[0] < share < HEAD_SHARE_RANGE[1]:
        raise BlockError(f"the heads of {cell} come out as {share:.3%} of its resistance")
    return share


def head_share(bodies, rs, cell=""):
    if not bodies:
        raise BlockError(f"{cell} holds no res_xhigh_po in the simulated netlist")
    heads = total = 0.0
    for body in bodies:
        if body.problem:
            raise BlockError(f"cannot size the heads of {cell}: {body.problem}")
        head, resistance = unit_resistances(body.width, body.length, rs)
        heads += head
        total += head + resistance
    return checked_share(heads / total, cell)


def string_head_share(netlist, rs):
    top, vss, units = trim_string(netlist)
    sized = [(a, b) + unit_resistances(width, length, rs) for a, b, width, length in units]
    voltages = string_voltages(top, vss, [(a, b, 1 / (head + body)) for a, b, head, body in sized], 1.0)
    powers = [((voltages[a] - voltages[b]) ** 2 / (head + body), head / (head + body)) for a, b, head, body in sized]
    return checked_share(sum(power * share for power, share in powers) / sum(power for power, _ in powers), "iq_trim")


def head_shares(header, netlist, rs):
    library = poly_body.Library()
    try:
        library.read(header, strict=False)
        library.read(netlist)
        shares = {}
        for group, cell in HEAD_GROUPS.items():
            if group == "trim":
                shares[group] = string_head_share(netlist, rs)
                continue
            definitions = library.definitions(cell)
            if len(definitions) != 1:
                raise BlockError(f"{netlist} defines {cell} {len(definitions)} times, expected once")
            library.top = [poly_body.Instance(f"x{group}", definitions[0].ports, cell, {}, "head share")]
            shares[group] = head_share(poly_body.find_all_bodies(library), rs, cell)
    except poly_body.NetlistError as error:
        raise BlockError(str(error)) from None
    return shares


# Write and read the parameter file

def format_parameters(parameters):
    lines = [f"iq_vref_params {FORMAT_VERSION}",
             f"corner {parameters['corner']}",
             f"seed {parameters['seed']}",
             f"ntemp {len(parameters['temps'])}",
             f"nvdd {len(parameters['vdds'])}",
             f"nnoise {len(parameters['noise'])}"]
    for key in SCALARS:
        lines.append(f"{key} {number(parameters[key])}")
    lines.append("head_share " + " ".join(number(parameters["head_share"][group]) for group in HEAD_GROUPS))
    for frequency, amp, mirror in parameters["noise"]:
        lines.append(f"noise {number(frequency)} {number(amp)} {number(mirror)}")
    for block in parameters["temps"]:
        core = block["core"]
        lines.append(f"temp {number(block['temp'])}")
        lines.append("core " + " ".join(number(core[key]) for key in CORE_KEYS))
        lines.append(f"amp {number(block['amp_vos_v'])}")
        lines.append("mirror " + " ".join(number(block[key]) for key in MIRROR_KEYS))
        for supply, k2, k3 in block["vdd"]:
            lines.append(f"vdd {number(supply)} {number(k2)} {number(k3)}")
        lines.append(f"rtop {number(block['rtop_ohm'])}")
        lines.append("rtap " + " ".join(number(value) for value in block["rtap_ohm"]))
        lines.append("end")
    return "\n".join(lines) + "\n"


CORE_KEYS = ("n", "veb1_v", "dveb_v", "r1_ohm", "r2_ohm", "r2p_ohm", "tap1", "tap2")
MIRROR_KEYS = ("vd1_ref_v", "vd3_ref_v", "k2_dvd", "k3_dvd3", "k3_dvd1")
SCALARS = ("iref_a", "trise_s", "res_rs", "filter_r_ohm", "filter_tau_s", "filter_temp_c", "noise_temp_c")


def read_parameters(path):
    lines = pathlib.Path(path).read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    position = 0

    def take(key, count=None, text=False):
        nonlocal position
        if position >= len(lines):
            raise BlockError(f"{path} ends where '{key}' was expected")
        fields = lines[position].split(" ")
        where = f"{path} line {position + 1}"
        position += 1
        if fields[0] != key:
            raise BlockError(f"{where} starts with '{fields[0]}', expected '{key}'")
        values = fields[1:]
        if count is not None and len(values) != count:
            raise BlockError(f"{where} holds {len(values)} values, expected {count}")
        if text:
            return values
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise BlockError(f"{where} cannot be parsed") from None
        if not all(math.isfinite(value) for value in numbers):
            raise BlockError(f"{where} holds a value that is not finite")
        return numbers

    def count(key):
        value = take(key, 1, text=True)[0]
        if not re.fullmatch(r"\d+", value):
            raise BlockError(f"{path}: {key} {value} is not a count")
        return int(value)

    if take("iq_vref_params", 1, text=True) != [FORMAT_VERSION]:
        raise BlockError(f"{path} is not version {FORMAT_VERSION} of the parameter file")
    parameters = {"corner": take("corner", 1, text=True)[0]}
    parameters["seed"] = count("seed")
    temps, vdds, noises = count("ntemp"), count("nvdd"), count("nnoise")
    for key in SCALARS:
        parameters[key] = take(key, 1)[0]
    shares = take("head_share", len(HEAD_GROUPS))
    if not all(HEAD_SHARE_RANGE[0] < share < HEAD_SHARE_RANGE[1] for share in shares):
        raise BlockError(f"{path}: head shares {shares} lie outside {HEAD_SHARE_RANGE[0]:g} to {HEAD_SHARE_RANGE[1]:g}")
    parameters["head_share"] = dict(zip(HEAD_GROUPS, shares))
    parameters["noise"] = [tuple(take("noise", 3)) for _ in range(noises)]
    parameters["temps"] = []
    for _ in range(temps):
        block = {"temp": take("temp", 1)[0]}
        block["core"] = dict(zip(CORE_KEYS, take("core", len(CORE_KEYS))))
        block["amp_vos_v"] = take("amp", 1)[0]
        block.update(zip(MIRROR_KEYS, take("mirror", len(MIRROR_KEYS))))
        block["vdd"] = [take("vdd", 3) for _ in range(vdds)]
        block["rtop_ohm"] = take("rtop", 1)[0]
        block["rtap_ohm"] = take("rtap", CODES)
        take("end", 0)
        parameters["temps"].append(block)
    if position != len(lines):
        raise BlockError(f"{path} line {position + 1} follows the last block")

    # Check the order of the grids
    rising = lambda values: all(later > earlier for earlier, later in zip(values, values[1:]))
    if not rising([block["temp"] for block in parameters["temps"]]):
        raise BlockError(f"{path}: temperatures do not rise")
    if not rising([row[0] for row in parameters["noise"]]):
        raise BlockError(f"{path}: noise frequencies do not rise")
    for block in parameters["temps"]:
        if not rising([row[0] for row in block["vdd"]]):
            raise BlockError(f"{path}: supplies at {block['temp']} C do not rise")
    supplies = [[row[0] for row in block["vdd"]] for block in parameters["temps"]]
    if any(grid != supplies[0] for grid in supplies):
        raise BlockError(f"{path}: the supply grid differs between temperatures")
    return parameters


# Bias the blocks

def bias_points(cores, temps, iref=None):
    points = []
    for core, temperature in zip(cores, temps):
        if iref is not None:
            core = dict(core)
            core["veb1_v"] = veb1_at(core, iref, temperature)
            core["iref_a"] = iref
        points.append(solve_core(core, temperature))
    return points


def bias_at(temps, rows, key, temperature):
    if len(temps) == 1:
        if temps[0] != temperature:
            raise BlockError(f"the grid holds only {temps[0]} C, so nothing can be biased at {temperature} C")
        return rows[0][key]
    return interpolate(temps, [row[key] for row in rows], temperature)


def write_parameters(header, netlist, folder, temps, vdds, noise=True):
    header, netlist, folder = (pathlib.Path(path).resolve() for path in (header, netlist, folder))
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    temps = [float(value) for value in temps]
    vdds = [float(value) for value in vdds]
    for name, grid in (("temperatures", temps), ("supplies", vdds)):
        if not grid or any(not later > earlier for earlier, later in zip(grid, grid[1:])):
            raise BlockError(f"the {name} must be given in rising order, without repeats")
    facts = header_facts(header)
    vdd = facts["vdd"]
    if not vdds[0] <= vdd <= vdds[-1]:
        raise BlockError(f"the header's vdd {vdd} V lies outside the supply grid")
    progress(f"corner {facts['corner']}, seed {facts['seed']}, vdd {vdd} V, {len(temps)} temperatures, {len(vdds)} supplies")

    # Fit the core coarsely, then finely, with one reference current for all temperatures
    progress("iq_core coarse run")
    coarse = coarse_core(header, netlist, folder, temps)
    rough = bias_points(coarse, temps)
    reference = min(range(len(temps)), key=lambda index: abs(temps[index] - REFERENCE_TEMP_C))
    emitter = rough[reference]["i1"] - rough[reference]["v1"] / coarse[reference]["r2_ohm"]
    iref = check_range("iref_a", float(f"{emitter:.3g}"))
    progress(f"iq_core fine run around V1 = {rough[reference]['v1']:.4f} V, iref {iref:.4g} A")
    cores = fine_core(header, netlist, folder, temps, rough, iref)
    progress("core fits miss the middle points by at most "
             f"{max(core['miss_v'] for core in cores) * 1e6:.1f} uV")

    # Solve with an ideal mirror and amplifier to bias the other blocks
    bias = bias_points(cores, temps)
    for point in bias:
        point["i3"] = point["i1"]
        point["vd1"] = point["v1"]

    progress("iq_trim run")
    trims = trim_run(header, netlist, folder, temps, bias, vdd)
    for point, trim, core in zip(bias, trims, cores):
        point["vd3"] = point["i3"] * trim["rtop_ohm"]
        point["vcm"] = core["tap1"] * point["v1"]
        point["su"] = core["su_share"] * point["v1"]

    noise_bias = None
    if noise:
        noise_bias = {"temp": NOISE_TEMP_C}
        for key in ("i1", "vd1", "vd3", "vcm", "su"):
            noise_bias[key] = bias_at(temps, bias, key, NOISE_TEMP_C)

    progress("iq_mirror run")
    mirrors = mirror_run(header, netlist, folder, temps, bias, vdds, vdd)
    for point, mirror in zip(bias, mirrors):
        point["vg"] = mirror["vg_v"]
    if noise:
        noise_bias["vg"] = bias_at(temps, bias, "vg", NOISE_TEMP_C)
        progress(f"iq_mirror noise at {NOISE_TEMP_C:g} C")
        spectrum_mirror = mirror_noise(header, netlist, folder, noise_bias, vdd)

    progress("iq_erramp run" + (", with noise" if noise else ""))
    offsets, amp_noise = erramp_run(header, netlist, folder, temps, bias, vdd, noise_bias)

    # Run the filter at the reference temperature, driven near the mid-code tap
    progress("iq_filter run")
    level = bias[reference]["i3"] * trims[reference]["rtap_ohm"][MID_CODE]
    filter_r, filter_tau, sheet = filter_run(header, netlist, folder, FILTER_TEMP_C, level)
    res_rs = sheet_resistance(header)
    if abs(sheet / res_rs - 1) > RES_RS_AGREEMENT:
        raise BlockError(f"ngspice evaluates the sheet resistance as {sheet:.6g} Ohm, the kit's file as {res_rs:.6g} Ohm")
    shares = head_shares(header, netlist, res_rs)
    progress("head shares of the resistance at 25 C: " + ", ".join(f"{group} {share:.3%}" for group, share in shares.items()))

    parameters = {"corner": facts["corner"], "seed": facts["seed"], "iref_a": iref, "trise_s": read_trise(),
                  "res_rs": res_rs, "filter_r_ohm": filter_r, "filter_tau_s": filter_tau,
                  "filter_temp_c": FILTER_TEMP_C, "noise_temp_c": NOISE_TEMP_C, "head_share": shares,
                  "vdds": vdds, "temps": []}
    parameters["noise"] = []
    if noise:
        parameters["noise"] = [(frequency, amp, mirror)
                               for (frequency, amp), (_, mirror) in zip(amp_noise, spectrum_mirror)]
    for ti, temperature in enumerate(temps):
        block = {"temp": temperature, "core": cores[ti], "amp_vos_v": offsets[ti]}
        block.update({key: mirrors[ti][key] for key in MIRROR_KEYS + ("vdd",)})
        block.update(trims[ti])
        parameters["temps"].append(block)

    # Write, read back, and report the model's own tap at mid code
    path = folder / PARAMETER_FILE
    path.write_text(format_parameters(parameters))
    read_parameters(path)
    for block in parameters["temps"]:
        tap = model_tap(block, vdd, MID_CODE, vdds)
        progress(f"model tap at code {MID_CODE}, {block['temp']:g} C, {vdd} V: {tap:.6f} V")
    return path


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 benches/blocks.py HEADER NETLIST FOLDER", file=sys.stderr)
        return 2
    try:
        path = write_parameters(*arguments, DEFAULT_TEMPS, DEFAULT_VDDS)
    except (BlockError, OSError) as error:
        print(f"blocks: error: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
