#!/usr/bin/env python3
# What ngspice drops from the res_xhigh_po body

import argparse
import ast
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_BODY = "sky130_fd_pr__res_xhigh_po"
BODY_NODES = ("t1", "t2")
DEFAULT_TOP = "xdut"
SOURCES_FILE = "body_noise.spice"
SPECTRUM_FILE = "body_noise.data"
TC_FILE = "body_tc.control"
SURVEY_DECK = "body_survey.sp"
SURVEY_LOG = "body_survey.log"
NGSPICE_MINUTES = 5

# The kit's resbody model: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, about 25 C
KIT_TC1 = -1.47e-3
KIT_TC1_PER_RS = -5e-7
KIT_TC2 = 2.7e-6
KIT_TNOM = 25.0
NGSPICE_TNOM = 27.0
RS_RANGE = (1000.0, 3000.0)
TC_MODEL = "poly_body_tc"

NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FUNCTIONS = {"min": min, "max": max, "sqrt": math.sqrt, "abs": abs}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}

# The kit's body, as ngspice lists it once the subcircuits are expanded: b.PATH.brbody PATH.t1 PATH.t2
LISTED_BODY = re.compile(r"^\s*\d+\s*:\s*b\.(\S+)\.brbody\s+(\S+)\s+(\S+)", re.IGNORECASE)

HEADER = """\
* Body noise of sky130_fd_pr__res_xhigh_po below {top}
* Written from the simulated netlist for one run. The kit's resistor body is
* behavioural and has no thermal noise in ngspice. Each rbody_ resistor has the
* body value and is placed between the body's inner node t1 and a node that its
* ebody_ source holds at v(t1). No signal current flows in it, and its noise
* current 4kT/R flows between t1 and t2 where the body's own would. The value is
* the kit's zero-bias body equation at the run's corner, without mismatch, and
* the kit's body TC, which the run also puts back on every body, so that 4kT/R
* follows the body at every temperature.
* The heads are left out because the kit's head resistors have their own noise.
.model {model} r tc1={tc1} tc2={tc2} tnom={tnom}
"""


class NetlistError(Exception):
    pass


class Unplaced(Exception):
    pass


class Instance:
    def __init__(self, name, nodes, cell, parameters, where):
        self.name = name
        self.nodes = nodes
        self.cell = cell
        self.parameters = parameters
        self.where = where


class Subcircuit:
    def __init__(self, name, ports, defaults, where):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.where = where
        self.instances = []
        self.elements = []


class Body:
    def __init__(self, path, width=None, length=None, problem=None):
        self.path = path
        self.width = width
        self.length = length
        self.problem = problem

    @property
    def label(self):
        return self.path.replace(".", "_")


class Library:
    def __init__(self):
        self.cells = {}
        self.top = []
        self.files = set()

    def definitions(self, name):
        return self.cells.get(name, [])

    def read(self, path, top=False, strict=True):
        path = pathlib.Path(path).resolve()
        if path in self.files:
            return
        self.files.add(path)
        current = None
        in_control = False
        for where, text in logical_lines(path):
            keyword = text.split()[0].lower()

            # Skip control blocks
            if keyword == ".control":
                in_control = True
                continue
            if keyword == ".endc":
                in_control = False
                continue
            if in_control:
                continue

            # Read the kit leniently, because only its resistor subcircuits matter here
            try:
                fields = tokens(text, where)
            except NetlistError:
                if strict:
                    raise
                continue

            if keyword in (".include", ".inc"):
                if len(fields) != 2:
                    raise NetlistError(f"{where}: cannot read include '{text}'")
                self.read(path.parent / fields[1].strip("\"'"), top=top, strict=strict)
            elif keyword == ".lib":
                raise NetlistError(f"{where}: .lib sections are not followed, use .include")
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: nested .subckt inside {current.name}")
                current = parse_subckt(fields, where)
                self.cells.setdefault(current.name, []).append(current)
            elif keyword == ".ends":
                current = None
            elif keyword == ".end":
                break
            elif keyword.startswith("."):
                continue
            elif keyword.startswith("x"):
                try:
                    instance = parse_instance(fields, where)
                except NetlistError:
                    if strict:
                        raise
                    continue
                if current is not None:
                    current.instances.append(instance)
                elif top:
                    self.top.append(instance)
            elif current is not None and len(fields) >= 3:
                current.elements.append((keyword, [field.lower() for field in fields[1:3]]))
        if current is not None:
            raise NetlistError(f"{current.where}: .subckt {current.name} has no .ends")


def relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# Join continuation lines
def logical_lines(path):
    where = None
    parts = []
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read {relative(path)}: {error.strerror}") from None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = strip_comment(raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if where is None:
                raise NetlistError(f"{relative(path)}:{number}: continuation line without a line to continue")
            parts.append(line[1:])
            continue
        if where is not None:
            yield where, " ".join(parts)
        where = f"{relative(path)}:{number}"
        parts = [line]
    if where is not None:
        yield where, " ".join(parts)


# Drop comments
def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0]


# Split on blanks outside braces and quotes
def tokens(text, where):
    text = re.sub(r"\s*=\s*", "=", text)
    result = []
    current = ""
    depth = 0
    quoted = False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced braces")
        if char.isspace() and depth == 0 and not quoted:
            if current:
                result.append(current)
            current = ""
        else:
            current += char
    if depth or quoted:
        raise NetlistError(f"{where}: unbalanced braces or quotes")
    if current:
        result.append(current)
    return result


def split_parameter(field, where):
    key, _, value = field.partition("=")
    if not key or not value:
        raise NetlistError(f"{where}: cannot parse parameter '{field}'")
    return key.lower(), value


# Parse an X line
def parse_instance(fields, where):
    name = fields[0].lower()
    positional = []
    parameters = {}
    for field in fields[1:]:
        if field.lower() == "params:":
            continue
        if "=" in field:
            key, value = split_parameter(field, where)
            parameters[key] = value
        elif parameters:
            raise NetlistError(f"{where}: cannot parse '{field}' after the parameters of {name}")
        else:
            positional.append(field.lower())
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance {name} needs nodes and a subcircuit name")
    return Instance(name, positional[:-1], positional[-1], parameters, where)


# Parse a .subckt line
def parse_subckt(fields, where):
    if len(fields) < 2:
        raise NetlistError(f"{where}: .subckt needs a name")
    ports = []
    defaults = {}
    for field in fields[2:]:
        if field.lower() == "params:":
            continue
        if "=" in field:
            key, value = split_parameter(field, where)
            defaults[key] = value
        elif defaults:
            raise NetlistError(f"{where}: cannot parse '{field}' after the parameters")
        else:
            ports.append(field.lower())
    return Subcircuit(fields[1].lower(), ports, defaults, where)


# Evaluate a parameter expression
def evaluate(text, scope):
    text = text.strip()
    if len(text) > 1 and (text[0], text[-1]) in (("{", "}"), ("'", "'"), ('"', '"')):
        text = text[1:-1]
    text = NUMBER.sub(lambda match: repr(float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)), text)
    text = text.replace("^", "**")
    try:
        tree = ast.parse(text.lower(), mode="eval")
    except SyntaxError:
        raise Unplaced(f"cannot read the expression '{text}'") from None
    return calculate(tree.body, scope)


def calculate(node, scope):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in scope:
            raise Unplaced(f"parameter {node.id} is not known here")
        value = scope[node.id]
        if isinstance(value, Unplaced):
            raise value
        return value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = calculate(node.operand, scope)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](calculate(node.left, scope), calculate(node.right, scope))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS and not node.keywords:
        return FUNCTIONS[node.func.id](*(calculate(argument, scope) for argument in node.args))
    raise Unplaced(f"cannot evaluate '{ast.unparse(node)}'")


# Bind the parameters of one instance
def bind(instance, cell, scope):
    bound = {}
    for key, text in cell.defaults.items():
        bound[key] = attempt(text, bound)
    for key, text in instance.parameters.items():
        bound[key] = attempt(text, scope)
    return bound


def attempt(text, scope):
    try:
        return evaluate(text, scope)
    except (Unplaced, ArithmeticError, ValueError) as error:
        return Unplaced(str(error))


def body_width(width):
    return width - 0.056 - 0.0672 * max(0.69 - width, 0)


def check_kit(library):
    kit = library.definitions(KIT_BODY)
    if not kit:
        raise NetlistError(f"the kit's {KIT_BODY} is not defined in any file read")
    if not any(nodes == list(BODY_NODES) for _, nodes in kit[0].elements):
        raise NetlistError(f"{kit[0].where}: {KIT_BODY} has no element between {' and '.join(BODY_NODES)}")


# Walk the hierarchy below the top instance
def find_bodies(library, top=DEFAULT_TOP):
    top = top.lower()
    check_kit(library)
    matches = [instance for instance in library.top if instance.name == top]
    if len(matches) != 1:
        raise NetlistError(f"the deck holds {len(matches)} top instances named {top}, expected one")

    holding = {}
    bodies = []
    walk(library, matches[0], top, {}, None, holding, bodies)
    return bodies


# Walk every top instance that holds a body, for a fixture with several blocks
def find_all_bodies(library):
    check_kit(library)
    holding = {}
    bodies = []
    for instance in library.top:
        if holds_body(library, instance.cell, holding):
            walk(library, instance, instance.name, {}, None, holding, bodies)
    return bodies


def holds_body(library, name, holding, stack=()):
    if name == KIT_BODY:
        return True
    if name not in holding:
        if name in stack:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        holding[name] = any(holds_body(library, instance.cell, holding, stack + (name,))
                            for cell in library.definitions(name) for instance in cell.instances)
    return holding[name]


def walk(library, instance, path, scope, problem, holding, bodies):
    definitions = library.definitions(instance.cell)
    if not definitions:
        raise NetlistError(f"{instance.where}: subcircuit {instance.cell} is not defined")
    if not holds_body(library, instance.cell, holding):
        return
    if len(definitions) > 1:
        places = " and ".join(cell.where for cell in definitions)
        raise NetlistError(f"subcircuit {instance.cell} is defined more than once ({places})")
    cell = definitions[0]
    if len(instance.nodes) != len(cell.ports):
        raise NetlistError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes but {cell.name} has {len(cell.ports)} ports")

    bound = bind(instance, cell, scope)
    if problem is None and "m" in instance.parameters:
        multiplier = bound["m"]
        if isinstance(multiplier, Unplaced) or multiplier != 1:
            problem = f"{instance.where}: m={instance.parameters['m']} on {instance.name}, only m=1 is handled"

    if cell.name == KIT_BODY:
        bodies.append(place(path, bound, problem, instance))
        return
    for child in cell.instances:
        walk(library, child, f"{path}.{child.name}", bound, problem, holding, bodies)


# Read w and l of one body
def place(path, bound, problem, instance):
    if problem:
        return Body(path, problem=problem)
    values = {}
    for key in ("w", "l"):
        value = bound.get(key)
        if value is None:
            return Body(path, problem=f"{instance.where}: {instance.name} has no {key}")
        if isinstance(value, Unplaced):
            return Body(path, problem=f"{instance.where}: {key} of {instance.name}: {value}")
        values[key] = value
    if body_width(values["w"]) <= 0 or values["l"] <= 0.0592:
        return Body(path, problem=f"{instance.where}: {instance.name} is too small for the kit's equation")
    return Body(path, values["w"], values["l"])


def number(value):
    return f"{value:.10g}"


# Write the kit's body equation
def body_expression(width, length):
    denominator = f"{number(width)}-0.056+2*sw_polycd"
    if width < 0.69:
        denominator += f"-0.0672*(0.69-{number(width)})"
    return f"{{sw_sky130_fd_pr__res_xhigh_po_rs*({number(length)}-0.0592)/({denominator})}}"


# Write one rbody_ and ebody_ pair per placed body
def render(bodies, tc, top=DEFAULT_TOP):
    tc1, tc2 = tc
    lines = [HEADER.format(top=top, model=TC_MODEL, tc1=number(tc1), tc2=number(tc2), tnom=number(KIT_TNOM))]
    labels = set()
    for body in bodies:
        if body.problem:
            continue
        if body.label in labels:
            raise NetlistError(f"element names for {body.path} collide with another body")
        labels.add(body.label)
        first, second = (f"{body.path}.{node}" for node in BODY_NODES)
        lines.append(f"rbody_{body.label} nbody_{body.label} {first} {TC_MODEL} r={body_expression(body.width, body.length)}")
        lines.append(f"ebody_{body.label} nbody_{body.label} {second} {first} {second} 1")
    return "\n".join(lines) + "\n"


# Read the res_xhigh_po sheet resistance from the kit file that the header includes
def sheet_resistance(header):
    header = pathlib.Path(header)
    try:
        text = header.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {relative(header)}: {error.strerror}") from None
    names = re.findall(r"^\s*\.include\s+(\S*parameters_res_\w+\.spice)", text, re.IGNORECASE | re.MULTILINE)
    if len(names) != 1:
        raise NetlistError(f"{relative(header)} includes {len(names)} parameters_res_*.spice files, expected one")
    path = pathlib.Path(names[0].strip("\"'"))
    if not path.is_absolute():
        path = header.parent / path
    if not path.is_file():
        raise NetlistError(f"the header names {path}, which does not exist")
    factor = re.search(r"^\s*\.param\s+corner_factor\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not factor:
        raise NetlistError(f"{relative(header)} sets no corner_factor")
    switch = re.search(r"^\s*\.param\s+mc_pr_switch\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not switch or evaluate(switch.group(1), {}) != 0:
        raise NetlistError(f"{relative(header)} does not set MC_PR_SWITCH to 0, so the corner's sheet resistance is not known")
    line = re.search(r"^\s*\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}",
                     path.read_text(), re.IGNORECASE | re.MULTILINE)
    if not line:
        raise NetlistError(f"{path} has no readable sw_sky130_fd_pr__res_xhigh_po_rs")
    value = evaluate(line.group(1), {}) + evaluate(factor.group(1), {}) * evaluate(line.group(2), {})
    if not RS_RANGE[0] <= value <= RS_RANGE[1]:
        raise NetlistError(f"res_xhigh_po sheet resistance {value} Ohm/sq is outside {RS_RANGE[0]:g} to {RS_RANGE[1]:g}")
    return value


# The kit's body TC at a sheet resistance
def body_tc(rs):
    return KIT_TC1 + KIT_TC1_PER_RS * rs, KIT_TC2


# Read the circuit's nominal temperature, which the B source measures its TC from
def circuit_tnom(*paths):
    tnom = NGSPICE_TNOM
    for path in paths:
        for _, text in logical_lines(path):
            if text.split()[0].lower() in (".option", ".options", "option", "options"):
                found = re.search(r"\btnom\s*=\s*(\S+)", text, re.IGNORECASE)
                if found:
                    tnom = evaluate(found.group(1), {})
    return tnom


# Write one alter of tc1, tc2 and dtemp per body
# ngspice measures a B source's TC from the circuit's TNOM, so dtemp moves it to the kit's 25 C.
def tc_control(bodies, tc, tnom=NGSPICE_TNOM):
    tc1, tc2 = tc
    lines = [f"* kit body TC of sky130_fd_pr__res_xhigh_po, tc1 {number(tc1)}, tc2 {number(tc2)}, about {number(KIT_TNOM)} C"]
    seen = set()
    for body in bodies:
        if body.path in seen:
            continue
        seen.add(body.path)
        device = f"@b.{body.path}.brbody"
        lines.append(f"alter {device}[tc1] = {number(tc1)}")
        lines.append(f"alter {device}[tc2] = {number(tc2)}")
        lines.append(f"alter {device}[dtemp] = {number(tnom - KIT_TNOM)}")
    lines.append(f"echo \"kit body TC put back on {len(seen)} res_xhigh_po bodies\"")
    return lines


# Sum the spectra of the added sources
def spectrum_control(bodies, output=SPECTRUM_FILE):
    lines = [".control", "setplot noise1", "let body = 0*frequency"]
    for body in bodies:
        if not body.problem:
            lines.append(f"let body = body + onoise_rbody_{body.label}^2")
    lines += ["let body = sqrt(body)", f"wrdata {output} body", ".endc"]
    return "\n".join(lines) + "\n"


# Build a deck around the bench's own lines, with the body-noise sources when they are given
def compose(deck, header, netlist, sources, control="", keep_control=True, prologue=()):
    lines = pathlib.Path(deck).read_text().splitlines()
    if not lines:
        raise NetlistError(f"{relative(deck)} is empty")
    folder = pathlib.Path(deck).resolve().parent
    result = [lines[0], f".include {header}", f".include {netlist}"]
    in_control = False
    for line in lines[1:]:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".end":
            break
        if keyword == ".control":
            in_control = True
        if keep_control or not in_control:
            result.append(absolute_include(line, folder))
            if keyword == ".control" and prologue:
                result += list(prologue)
                prologue = ()
        if keyword == ".endc":
            in_control = False
    if keep_control and prologue:
        raise NetlistError(f"{relative(deck)} has no .control section to put the body TC in")
    if sources is not None:
        result.append(f".include {sources}")
    result.append(control.rstrip("\n"))
    result.append(".end")
    return "\n".join(result) + "\n"


def absolute_include(line, folder):
    fields = line.split()
    if len(fields) == 2 and fields[0].lower() in (".include", ".inc"):
        target = pathlib.Path(fields[1].strip("\"'"))
        if not target.is_absolute():
            return f"{fields[0]} {(folder / target).resolve()}"
    return line


def ngspice(deck, folder, log, minutes=NGSPICE_MINUTES):
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"ngspice ran longer than {minutes} minutes on {deck.name}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    problems = [line.strip() for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise NetlistError(f"ngspice failed on {deck.name} ({detail}), see {log}")
    return text


# List the bodies in ngspice's expanded circuit
def survey(deck_text, folder, deck_name=SURVEY_DECK, log_name=SURVEY_LOG):
    deck = folder / deck_name
    deck.write_text(deck_text)
    text = ngspice(deck, folder, folder / log_name)
    bodies = set()
    nodes = set()
    for line in text.splitlines():
        body = LISTED_BODY.match(line)
        if body:
            path = body.group(1).lower()
            if [body.group(2).lower(), body.group(3).lower()] == [f"{path}.{node}" for node in BODY_NODES]:
                bodies.add(path)
                nodes.update((body.group(2).lower(), body.group(3).lower()))
    return bodies, nodes


# Compare the placed sources with the listed bodies
def compare(bodies, listed, listed_nodes):
    problems = []
    placed = [body for body in bodies if not body.problem]
    for body in bodies:
        if body.problem:
            problems.append(f"body {body.path} cannot be placed: {body.problem}")
    for body in placed:
        for node in BODY_NODES:
            if f"{body.path}.{node}" not in listed_nodes:
                problems.append(f"node {body.path}.{node} does not exist in the simulated circuit")
    found = {body.path for body in bodies}
    for path in sorted(listed - found):
        problems.append(f"body {path} in the simulated circuit was not found in the netlist")
    return len(placed), len(listed), problems


# Compare the bodies given a TC with the listed bodies
def compare_tc(bodies, listed):
    problems = []
    paths = [body.path for body in bodies]
    for path in sorted({path for path in paths if paths.count(path) > 1}):
        problems.append(f"body {path} has two entries in the TC list")
    for path in sorted(set(paths) - listed):
        problems.append(f"body {path} of the TC list is not in the simulated circuit")
    for path in sorted(listed - set(paths)):
        problems.append(f"body {path} in the simulated circuit has no TC entry")
    return len(set(paths)), len(listed), problems


class Restoration:
    def __init__(self, bodies, sources, prologue, problems):
        self.bodies = bodies
        self.sources = sources
        self.prologue = prologue
        self.problems = problems


# Write what ngspice drops from every body of the simulated netlist, and check it against ngspice's circuit
def prepare(deck, header, netlist, folder, noise=False, top=DEFAULT_TOP):
    library = Library()
    library.read(header, strict=False)
    library.read(netlist)
    library.read(deck, top=True)
    bodies = find_bodies(library, top)
    tc = body_tc(sheet_resistance(header))

    # Write the TC alters and, for a noise run, the noise sources
    prologue = tc_control(bodies, tc, circuit_tnom(header, deck))
    (folder / TC_FILE).write_text("\n".join(prologue) + "\n")
    sources = None
    if noise:
        sources = folder / SOURCES_FILE
        sources.write_text(render(bodies, tc, top))

    # List the circuit as ngspice builds it
    listing = ".control\nlisting e\nquit 0\n.endc\n"
    listed, listed_nodes = survey(compose(deck, header, netlist, sources, listing, keep_control=False), folder)
    restored, found, problems = compare_tc(bodies, listed)
    print(f"tc_bodies = {restored}", flush=True)
    print(f"xhigh_bodies = {found}", flush=True)
    if noise:
        placed, _, noise_problems = compare(bodies, listed, listed_nodes)
        print(f"body_sources = {placed}", flush=True)
        problems += [problem for problem in noise_problems if problem not in problems]
        if placed != found and not noise_problems:
            problems.append(f"{placed} noise sources placed for {found} bodies")
    if restored != found and not problems:
        problems.append(f"TC put back on {restored} bodies of {found}")
    if not found:
        problems.append(f"no {KIT_BODY} body in the simulated circuit")
    return Restoration(bodies, sources, prologue, problems)


# Run a bench deck with every body restored
def run(deck, header, netlist, folder, name, noise=False, control="", minutes=NGSPICE_MINUTES):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    restoration = prepare(deck, header, netlist, folder, noise=noise)
    if restoration.problems:
        raise NetlistError("; ".join(restoration.problems))
    if noise:
        control = spectrum_control(restoration.bodies) + control
    run_deck = folder / f"{name}.sp"
    run_deck.write_text(compose(deck, header, netlist, restoration.sources, control, prologue=restoration.prologue))
    ngspice(run_deck, folder, folder / f"{name}.log", minutes=minutes)
    return restoration


def main():
    parser = argparse.ArgumentParser(description="Write the TC and body noise of every res_xhigh_po in a deck and check them against ngspice's circuit.")
    parser.add_argument("--deck", required=True, help="testbench deck that holds the top instance")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="simulated cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--top", default=DEFAULT_TOP, help="top instance in the deck")
    parser.add_argument("--no-noise", action="store_true", help="write the TC alone, without the noise sources")
    arguments = parser.parse_args()

    try:
        for name in ("header", "netlist", "dir"):
            if not getattr(arguments, name):
                raise NetlistError(f"no --{name} given and its SIGNOFF_ variable is not set")
        folder = pathlib.Path(arguments.dir).resolve()
        header, netlist, deck = (pathlib.Path(path).resolve() for path in (arguments.header, arguments.netlist, arguments.deck))
        problems = prepare(deck, header, netlist, folder, noise=not arguments.no_noise, top=arguments.top).problems
    except NetlistError as error:
        problems = [str(error)]
    for problem in problems:
        print(f"poly_body: error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
