#!/usr/bin/env python3
# Model block run checks

import copy
import math
import os
import pathlib
import sys
import tempfile

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
KIT = COMBINED / "continuous"
CASES = ROOT / "tests" / "cases" / "poly_body"
END_TO_END_FOLDER = ROOT / "build" / "test_blocks"
VREF_WINDOW_V = (0.585, 0.615)

# Core parameters near the drawn core at 27 C
CORE = {"iref_a": 1.9e-6, "n": 1.11, "veb1_v": 0.7606, "dveb_v": 0.0558, "r1_ohm": 29800.0,
        "r2_ohm": 235960.0, "r2p_ohm": 235960.0, "tap1": 0.73337, "tap2": 0.73337}


class Failure(Exception):
    pass


def near(value, expected, relative=1e-9, absolute=0.0):
    if not math.isclose(value, expected, rel_tol=relative, abs_tol=absolute):
        raise Failure(f"got {value!r}, expected {expected!r}")


def raises(call, *arguments, mentions=None):
    try:
        call(*arguments)
    except blocks.BlockError as error:
        if mentions and mentions not in str(error):
            raise Failure(f"error '{error}' does not mention '{mentions}'")
        return
    raise Failure(f"{call.__name__} accepted a bad input")


# Build a synthetic parameter set

def sample_parameters(noise=True):
    block = {"temp": 27.0, "core": dict(CORE), "amp_vos_v": -1.57e-4, "vd1_ref_v": 0.7606, "vd3_ref_v": 0.6462,
             "k2_dvd": -0.0029, "k3_dvd3": -0.0024, "k3_dvd1": 0.0029,
             "vdd": [[1.62, 1.0, 1.0007], [1.8, 1.0, 1.0006], [1.98, 1.0, 1.0005]],
             "rtop_ohm": 127300.0, "rtap_ohm": [108000.0 + 1285.0 * code for code in range(blocks.CODES)]}
    cold = copy.deepcopy(block)
    cold["temp"] = -40.0
    frequencies = blocks.noise_frequencies() if noise else []
    return {"corner": "tt", "seed": 1, "iref_a": 1.9e-6, "trise_s": 1e-5, "res_rs": 2000.0,
            "filter_r_ohm": 1.418e6, "filter_tau_s": 5.83e-5, "filter_temp_c": 27.0, "noise_temp_c": 27.0,
            "head_share": {"core": 0.0034, "trim": 0.0049, "filter": 0.00096}, "vdds": [1.62, 1.8, 1.98],
            "noise": [(frequency, 6e-8, 1.5e-12) for frequency in frequencies], "temps": [cold, block]}


def written(folder, text, name="params.txt"):
    path = pathlib.Path(folder) / name
    path.write_text(text)
    return path


def check_round_trip(folder):
    parameters = sample_parameters()
    text = blocks.format_parameters(parameters)
    read = blocks.read_parameters(written(folder, text))
    if blocks.format_parameters(dict(read, vdds=parameters["vdds"])) != text:
        raise Failure("the file read back does not write the same text")
    lines = text.splitlines()
    if lines[:6] != ["iq_vref_params 2", "corner tt", "seed 1", "ntemp 2", "nvdd 3", "nnoise 21"]:
        raise Failure(f"the file begins {lines[:6]}")
    quiet = blocks.format_parameters(sample_parameters(noise=False))
    if "nnoise 0" not in quiet.splitlines() or any(line.startswith("noise ") for line in quiet.splitlines()):
        raise Failure("a run without noise does not write nnoise 0 and no noise lines")


def check_reader_rejects(folder):
    lines = blocks.format_parameters(sample_parameters()).splitlines()
    rtap = next(index for index, line in enumerate(lines) if line.startswith("rtap "))
    core = next(index for index, line in enumerate(lines) if line.startswith("core "))
    heads = next(index for index, line in enumerate(lines) if line.startswith("head_share "))
    cases = {
        "missing": lines[:core] + lines[core + 1:],
        "extra": lines + ["end"],
        "misordered": lines[:6] + [lines[7], lines[6]] + lines[8:],
        "unparsable": [line.replace("amp -", "amp x") for line in lines],
        "not finite": [line.replace("amp -0.000157", "amp nan") for line in lines],
        "short rtap": lines[:rtap] + [" ".join(lines[rtap].split()[:-1])] + lines[rtap + 1:],
        "double space": [line.replace("corner tt", "corner  tt") for line in lines],
        "version": ["iq_vref_params 1"] + lines[1:],
        "missing head share": lines[:heads] + lines[heads + 1:],
        "large head share": lines[:heads] + ["head_share 0.0034 0.2 0.00096"] + lines[heads + 1:],
        "falling temperatures": swap_blocks(lines),
    }
    for name, case in cases.items():
        if case == lines:
            raise Failure(f"case {name} did not change the file")
        path = written(folder, "\n".join(case) + "\n", f"{name.replace(' ', '_')}.txt")
        try:
            blocks.read_parameters(path)
        except blocks.BlockError:
            continue
        raise Failure(f"the reader accepted a file with a {name} line")


def swap_blocks(lines):
    starts = [index for index, line in enumerate(lines) if line.startswith("temp ")]
    first, second = lines[starts[0]:starts[1]], lines[starts[1]:]
    return lines[:starts[0]] + second + first


def check_printed():
    good = "Note: something\nt0_v1 = 7.6e-01\n  t0_temp = 2.700000000000e+01\nt0_v2 = -1e-3\n"
    values = blocks.read_printed(good, ["t0_v1", "t0_v2", "t0_temp"], "probe")
    near(values["t0_v2"], -1e-3)
    raises(blocks.read_printed, good, ["t0_v1", "t0_v3"], "probe", mentions="t0_v3")
    raises(blocks.read_printed, good.replace("-1e-3", "nan"), ["t0_v2"], "probe")
    raises(blocks.read_printed, good.replace("-1e-3", "-1.0e-0x3"), ["t0_v2"], "probe")
    raises(blocks.read_printed, good + "t0_v1 = 1\n", ["t0_v1"], "probe", mentions="twice")
    steps = blocks.Steps()
    steps.op("t0", 27.0, [], {"v1": "v(v1)", "v2": "v(v2)"})
    near(steps.results(good, "probe")["t0_v1"], 0.76)
    raises(steps.results, good.replace("2.700000000000e+01", "-4.0e+01"), "probe", mentions="not 27.0 C")


def check_log():
    recovered = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    if blocks.check_log(recovered, "probe") != 1:
        raise Failure("a recovered gmin step is not counted")
    excursion = "Error: 6.5e+183, 2 out of range for ^\n    in line b.xtrim.xbottom2.brbody\n"
    if blocks.check_log(excursion + recovered, "probe") != 1:
        raise Failure("a resistor overflow followed by gmin stepping is not accepted")
    raises(blocks.check_log, excursion, "probe", mentions="overflowed")
    raises(blocks.check_log, excursion.replace("b.xtrim", "m.xtrim") + recovered, "probe")
    for line in ("doAnalyses: iteration limit reached", "Note: Transient op started",
                 "Warning: source stepping failed", "Error: no such vector t0_v1", "op simulation(s) aborted",
                 "doAnalyses: TRAN:  Timestep too small"):
        raises(blocks.check_log, f"Circuit: x\n{line}\n", "probe")


def check_table(folder):
    good = " frequency  onoise_spectrum\n 1.0e+01  2.0e-08\n 1.778e+01  1.5e-08\n"
    table = blocks.read_table(written(folder, good, "good.data"), ["frequency", "onoise_spectrum"])
    near(table["onoise_spectrum"][1], 1.5e-8)
    for name, text in (("nan", good.replace("1.5e-08", "nan")), ("short", good.replace(" 2.0e-08", "")),
                       ("empty", " frequency onoise_spectrum\n"), ("column", good.replace("onoise", "inoise"))):
        raises(blocks.read_table, written(folder, text, f"{name}.data"), ["frequency", "onoise_spectrum"])
    raises(blocks.read_table, pathlib.Path(folder) / "absent.data", ["frequency"])


def check_noise_table(folder):
    frequencies = blocks.noise_frequencies()
    if len(frequencies) != 21 or frequencies[0] != 10.0 or not math.isclose(frequencies[-1], 1e6):
        raise Failure(f"noise frequencies run {frequencies[0]} to {frequencies[-1]} Hz in {len(frequencies)} points")
    rows = "".join(f" {frequency:.12e} {1e-7 / math.sqrt(frequency):.12e}\n" for frequency in frequencies)
    path = written(folder, " frequency inoise_spectrum\n" + rows, "amp.data")
    spectrum = blocks.noise_table(path, "inoise_spectrum", "amp_en")
    near(spectrum[4][1], 1e-8, relative=1e-9)
    short = written(folder, " frequency inoise_spectrum\n" + "".join(rows.splitlines(True)[:-1]), "short.data")
    raises(blocks.noise_table, short, "inoise_spectrum", "amp_en", mentions="20 frequencies")
    high = written(folder, " frequency inoise_spectrum\n" + rows.replace("e-08", "e-02", 1), "high.data")
    raises(blocks.noise_table, high, "inoise_spectrum", "amp_en", mentions="outside")


# Check the core fits and the model equations

def synthetic_point(core, temperature, v1, v2):
    return {"v1": v1, "v2": v2, "i1": blocks.branch1_current(core, v1, temperature),
            "i2": blocks.branch2_current(core, v2, temperature), "s1": core["tap1"] * v1,
            "s2": core["tap2"] * v2, "su": v1 * 8 / 15}


def check_core_fit():
    temperature = 27.0
    bias = blocks.solve_core(CORE, temperature)
    voltages = [(0.1, 0.1), (0.2, 0.2), (bias["v1"] - 0.003, bias["v2"] - 0.003),
                (bias["v1"] + 0.003, bias["v2"] + 0.003), (bias["v1"], bias["v2"])]
    points = []
    for v1, v2 in voltages:
        point = synthetic_point(CORE, temperature, v1, v2)
        # Drop the PNP currents at the resistor points, as a real PNP there carries none
        if v1 < 0.3:
            point["i1"], point["i2"] = v1 / CORE["r2_ohm"], v2 / CORE["r2p_ohm"]
        points.append(point)
    fitted = blocks.fit_core(points, CORE["iref_a"], temperature)
    for key in ("n", "veb1_v", "dveb_v", "r1_ohm", "r2_ohm", "r2p_ohm", "tap1", "tap2"):
        near(fitted[key], CORE[key], relative=1e-6)
    bent = copy.deepcopy(points)
    bent[4]["i1"] *= 1.01
    raises(blocks.fit_core, bent, CORE["iref_a"], temperature, mentions="misses V1")


def check_solver():
    temperature = 27.0
    point = blocks.solve_core(CORE, temperature)
    near(point["i1"], point["i2"], relative=1e-9)
    near(CORE["tap1"] * point["v1"], CORE["tap2"] * point["v2"], absolute=1e-12)
    if not 0.7 < point["v1"] < 0.82 or not 4e-6 < point["i1"] < 6e-6:
        raise Failure(f"operating point V1 = {point['v1']} V, I1 = {point['i1']} A")
    shifted = blocks.solve_core(CORE, temperature, amp_vos=1e-3)
    near(CORE["tap1"] * shifted["v1"] - CORE["tap2"] * shifted["v2"], 1e-3, relative=1e-9)
    dead = dict(CORE, dveb_v=-0.05)
    raises(blocks.solve_core, dead, temperature, mentions="not inside")

    # Compare the full model's tap with the hand formula at flat mirror slopes
    block = sample_parameters()["temps"][1]
    block.update(k2_dvd=0.0, k3_dvd3=0.0, k3_dvd1=0.0)
    tap = blocks.model_tap(block, 1.8, blocks.MID_CODE, [1.62, 1.8, 1.98])
    expected = blocks.solve_core(CORE, temperature, block["amp_vos_v"])["i1"] * 1.0006 * block["rtap_ohm"][8]
    near(tap, expected, relative=1e-9)


def check_filter():
    tau = 5.8e-5
    frequencies = [10 * 10 ** (index / 40) for index in range(241)]
    response = [1 / complex(1, 2 * math.pi * frequency * tau) for frequency in frequencies]
    magnitude = [abs(value) for value in response]
    phase = [math.atan2(value.imag, value.real) for value in response]
    near(blocks.filter_tau(frequencies, magnitude, phase), tau, relative=2e-3)
    skewed = [value * 1.2 for value in phase]
    raises(blocks.filter_tau, frequencies, magnitude, skewed, mentions="disagree")
    raises(blocks.filter_tau, frequencies[:10], magnitude[:10], phase[:10], mentions="never falls")


# Check the header, the kit and the start-up deck

def check_header(folder):
    folder = pathlib.Path(folder)
    fake = folder / "parameters_res_high.spice"
    fake.write_text(".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)\n")
    text = (f"* slow_cold\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.include {fake}\n.option seed=7 \n"
            ".temp -40\n.param vdd=1.62\n")
    header = written(folder, text, "header.spice")
    near(blocks.sheet_resistance(header), 2300.0)
    facts = blocks.header_facts(header)
    if (facts["corner"], facts["seed"], facts["vdd"]) != ("slow_cold", 7, 1.62):
        raise Failure(f"header facts {facts}")
    sample = blocks.header_facts(written(folder, text.replace("* slow_cold", "* slow_cold sample 3"), "sample.spice"))
    if sample["corner"] != "slow_cold":
        raise Failure(f"a sample header reads as corner {sample['corner']}")
    raises(blocks.header_facts, written(folder, text.replace("* slow_cold", "* slow cold"), "title.spice"),
           mentions="title")
    raises(blocks.sheet_resistance, written(folder, text.replace(str(fake), str(folder / "parameters_res_gone.spice")),
                                            "gone.spice"), mentions="does not exist")
    raises(blocks.sheet_resistance, written(folder, text.replace(f".include {fake}\n", ""), "none.spice"),
           mentions="0 parameters_res")
    raises(blocks.sheet_resistance, written(folder, text.replace(".param MC_PR_SWITCH=0\n", ""), "switch.spice"),
           mentions="MC_PR_SWITCH")
    raises(blocks.header_facts, written(folder, text.replace(".option seed=7 \n", ""), "seedless.spice"),
           mentions="seed")
    if KIT.is_dir():
        for corner, expected in (("nom", 2000.0), ("high", 2300.0), ("low", 1700.0)):
            kit_header = written(folder, f"* x\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
                                         f".include {KIT}/parameters_res_{corner}.spice\n", f"kit_{corner}.spice")
            near(blocks.sheet_resistance(kit_header), expected)


def check_trise(folder):
    near(blocks.read_trise(), 1e-5)
    deck = written(folder, "* x\nvsup vsrc 0 dc {vdd}\n", "flat.sp")
    raises(blocks.read_trise, deck, mentions="ramp")


# Nodesets of the trim string: the bottom of eight 38.22 um units and 15 steps of four 14.4 um units
def check_string_nodesets(folder):
    lines = blocks.string_nodesets(ROOT / "cells" / "iq_trim.spice", 1.0)
    values = {}
    for line in lines:
        node, value = line.removeprefix(".nodeset v(xtrim.").split(")=")
        values[node] = float(value)
    if sorted(values) != sorted([f"tap{k}" for k in range(15)] + [f"bottom{k}" for k in range(1, 8)]):
        raise Failure(f"nodesets on {sorted(values)}")
    bottom = 8 * (37.95 / 5.73)
    step = (14.4 / 5.73) / 4
    total = bottom + 15 * step
    near(values["tap8"], (bottom + 8 * step) / total, relative=1e-6)
    near(values["bottom4"], 4 * (37.95 / 5.73) / total, relative=1e-6)
    broken = written(folder, ".subckt iq_trim VDD VSS TOP OUT B3 B2 B1 B0\nxr1 TOP VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=2\nxr2 island1 island2 VSS sky130_fd_pr__res_xhigh_po w=1 l=2\n.ends\n",
                     "broken.spice")
    raises(blocks.string_nodesets, broken, 1.0, mentions="without a path")
    raises(blocks.string_nodesets, written(folder, "* empty\n", "empty.spice"), 1.0, mentions="no iq_trim")


# Heads and bodies of the kit's res_xhigh_po, against the values ngspice lists for the core's units
def check_head_share():
    head, body = blocks.unit_resistances(5.73, 44.54, 2000.0)
    near(head, 2 * 26.56691134952004, relative=1e-9)
    near(body, 15678.81565033486, relative=1e-9)
    like = [blocks.poly_body.Body(f"xcore.xr{index}", 5.73, 44.54) for index in range(3)]
    near(blocks.head_share(like, 2000.0, "iq_core"), head / (head + body), relative=1e-12)
    raises(blocks.head_share, [], 2000.0, "iq_core", mentions="holds no")

    # The string's steps are four units in parallel, so a sum over its units would count their heads four times
    step_head, step_body = blocks.unit_resistances(5.73, 14.4, 2000.0)
    bottom_head, bottom_body = blocks.unit_resistances(5.73, 37.95, 2000.0)
    heads = 15 * step_head / 4 + 8 * bottom_head
    total = 15 * (step_head + step_body) / 4 + 8 * (bottom_head + bottom_body)
    near(blocks.string_head_share(ROOT / "cells" / "iq_trim.spice", 2000.0), heads / total, relative=1e-9)


KIT_HEADER = """\
* kit resistors
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/parameters_fet_tt.spice
.include {kit}/parameters_res_nom.spice
.include {kit}/parameters_cap_nom.spice
.include {kit}/models_global.spice
.include {kit}/models_resistors.spice
.include {kit}/models_capacitors.spice
.include {combined}/rescap/sky130_fd_pr__model__res.model.spice
"""
DIVIDER_FIXTURE = "xdiv top out 0 leaf_divider\nvtop top 0 dc 0.5\n"
HEAD_TC = (-4.3e-4, -1.3e-5)
BODY_TC = (-1.47e-3 - 5e-7 * 2000.0, 2.7e-6)


def kit_factor(tc, celsius):
    return 1 + tc[0] * (celsius - 25) + tc[1] * (celsius - 25) ** 2


# A block deck gets the kit's body TC at the start of its control section, and a body that the
# walk misses stops the run
def check_restored_block(folder):
    folder = pathlib.Path(folder) / "restored"
    header = written(folder.parent, KIT_HEADER.format(kit=KIT, combined=COMBINED), "kit_header.spice")
    netlist = CASES / "schematic" / "cells.spice"
    steps = blocks.Steps()
    for label, celsius in (("cold", -40.0), ("warm", 105.0), ("nominal", 25.0)):
        steps.op(label, celsius, [], {"i": "-i(vtop)"})
    output = blocks.run_block(folder, "divider", "divider block run", header, netlist, DIVIDER_FIXTURE, steps.lines)
    values = steps.results(output, "divider")

    # The divider conducts through XRA (1.41/100) and the arm's XR1 (2/40)
    units = [blocks.unit_resistances(1.41, 100.0, 2000.0), blocks.unit_resistances(2.0, 40.0, 2000.0)]
    for label, celsius in (("cold", -40.0), ("warm", 105.0)):
        expected = sum(head * kit_factor(HEAD_TC, celsius) + body * kit_factor(BODY_TC, celsius) for head, body in units)
        expected /= sum(head + body for head, body in units)
        near(values["nominal_i"] / values[f"{label}_i"], expected, relative=2e-4)

    lines = (folder / "divider.sp").read_text().splitlines()
    control = lines.index(".control")
    if not lines[control + 1].startswith("* kit body TC") or not lines[control + 2].startswith("alter @b.xdiv."):
        raise Failure(f"the control section begins {lines[control + 1:control + 3]}")
    if sum(line.endswith("[tc1] = -0.00247") for line in lines) != 3:
        raise Failure("the deck does not put tc1 on exactly three bodies")

    walk = blocks.poly_body.find_all_bodies
    blocks.poly_body.find_all_bodies = lambda library: walk(library)[1:]
    try:
        raises(blocks.run_block, folder, "short", "divider block run", header, netlist, DIVIDER_FIXTURE, steps.lines,
               mentions="has no TC entry")
    finally:
        blocks.poly_body.find_all_bodies = walk


# Run the blocks at a given header and netlist

def end_to_end(header, netlist):
    folder = END_TO_END_FOLDER
    path = blocks.write_parameters(header, netlist, folder, blocks.DEFAULT_TEMPS, blocks.DEFAULT_VDDS)
    parameters = blocks.read_parameters(path)
    vdd = blocks.header_facts(pathlib.Path(header))["vdd"]
    for block in parameters["temps"]:
        block["core"]["iref_a"] = parameters["iref_a"]
        if block["temp"] == blocks.REFERENCE_TEMP_C:
            tap = blocks.model_tap(block, vdd, blocks.MID_CODE, blocks.DEFAULT_VDDS)
            print(f"model tap at code {blocks.MID_CODE}, 27 C: {tap:.6f} V", flush=True)
            if not VREF_WINDOW_V[0] <= tap <= VREF_WINDOW_V[1]:
                raise Failure(f"the model's tap at 27 C is {tap:.6f} V")
    if len(parameters["noise"]) != len(blocks.noise_frequencies()):
        raise Failure(f"{len(parameters['noise'])} noise lines")


def main(arguments):
    if len(arguments) not in (0, 2):
        print("usage: python3 tests/test_blocks.py [HEADER NETLIST]", file=sys.stderr)
        return 2
    results = []

    def case(name, check, *values):
        try:
            check(*values)
        except (Failure, blocks.BlockError, OSError) as error:
            print(f"FAIL {name}: {error}", flush=True)
            results.append(False)
        else:
            print(f"pass {name}", flush=True)
            results.append(True)

    with tempfile.TemporaryDirectory(prefix="blocks_") as scratch:
        case("parameter file round trip", check_round_trip, scratch)
        case("parameter reader rejects bad files", check_reader_rejects, scratch)
        case("printed values", check_printed)
        case("ngspice log", check_log)
        case("data tables", check_table, scratch)
        case("noise table", check_noise_table, scratch)
        case("core fit", check_core_fit)
        case("model operating point", check_solver)
        case("filter pole", check_filter)
        case("header and kit", check_header, scratch)
        case("supply ramp", check_trise, scratch)
        case("trim string nodesets", check_string_nodesets, scratch)
        case("head shares", check_head_share)
        case("block run with the kit's body TC", check_restored_block, scratch)
    if arguments:
        print(f"running the block runs into {END_TO_END_FOLDER}", flush=True)
        case("block runs end to end", end_to_end, *arguments)

    passed = results.count(True)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
