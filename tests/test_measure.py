"""Measurement tests"""

import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN_MISSES = ROOT / "tests" / "known_misses.txt"
SCRIPT = ROOT / "measure" / "iqmeasure.py"

sys.path.insert(0, str(ROOT / "measure"))
import iqmeasure as iq  # noqa: E402

REGISTERED = []


def case(function):
    REGISTERED.append(function)
    return function


# Helpers

def near(value, expected, relative=1e-6, absolute=0.0):
    assert math.isclose(value, expected, rel_tol=relative, abs_tol=absolute), f"got {value!r}, expected {expected!r}"


def fails(call, *arguments, mentions=None):
    try:
        result = call(*arguments)
    except iq.MeasureError as exc:
        if mentions is not None:
            assert mentions in str(exc), f"error {str(exc)!r} does not mention {mentions!r}"
        return
    raise AssertionError(f"expected a measurement failure, got {result!r}")


def load(name, columns):
    return iq.read_data(str(CASES / name), columns)


def text_file(folder, name, lines):
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def read_text(lines, columns):
    with tempfile.TemporaryDirectory() as folder:
        return iq.read_data(text_file(folder, "probe.data", lines), columns)


def run_folder(folder, bench, files, env_folder=False):
    for source, target in files.items():
        shutil.copy(CASES / source, Path(folder) / target)
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    arguments = [sys.executable, str(SCRIPT), bench]
    if env_folder:
        environment["SIGNOFF_DIR"] = folder
    else:
        arguments += ["--dir", folder]
    result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.splitlines()


def figures_of(lines):
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        assert equals, f"line {line!r} is not a figure"
        figures[name] = float(value)
    return figures


def one_error(code, lines):
    assert code == 1, f"exit status {code}, lines {lines}"
    assert len(lines) == 1 and lines[0].startswith("error: "), f"printed {lines}"


def op_table(vref, idd):
    return {"v(vdd)": [1.8], "vref": [vref], "idd": [idd]}


def transient_table(vref, idd):
    time = [step * 1e-6 for step in range(101)]
    return {"time": time, "vref": [vref(t) for t in time], "idd": [idd(t) for t in time]}


SETTLE = ["time", "vref", "idd"]
GOOD_SUPPORT = {"settle_good.data": "settle.data", "op_good.data": "op.data", "tap_good.data": "tap.data",
                "hot_good.data": "hot.data"}
STARTUP_SUPPORT = {"settle_good.data": "settle.data", "bypass_good.data": "bypass.data"}
BYPASS = ["time", "vref", "tap", "bypass", "ready", "supply"]
TIMER = ["time", "idd", "hold", "bypass", "ready", "supply"]

# release of startup_good.data: HOLD passes half the supply between its samples at 100 and 104 us
# (the grid's 100 us point is 25 x 4e-6, a hair under 100 us, so HOLD is still high there)
RELEASE_S = 100e-6 + 4e-6 * (0.95 - 0.5) / (0.95 - 0.02)
TRACK_US = 20 + 25 * math.log(0.6 / 0.58e-3) - RELEASE_S * 1e6


# Reading

@case
def read_by_header_name():
    table = read_text(["idd time vref", "2.5e-05 0.0 0.6", "2.6e-05 1e-06 0.601"], SETTLE)
    assert table["time"] == [0.0, 1e-6]
    assert table["vref"] == [0.6, 0.601]
    assert list(table)[0] == "idd"


@case
def missing_file_fails():
    fails(iq.read_data, str(CASES / "no_such.data"), SETTLE, mentions="missing")


@case
def missing_column_fails():
    fails(load, "tc_no_vref.data", ["temp", "vref"], mentions="vref")


@case
def garbled_line_fails():
    fails(load, "garbled.data", SETTLE, mentions="line 31")


@case
def short_row_fails():
    fails(read_text, ["time vref idd", "0 0.6 2e-05", "1e-06 0.6"], SETTLE, mentions="line 3")


@case
def complex_pair_fails():
    fails(read_text, ["frequency t", "1e3 0.5 -0.1 0.2"], ["frequency", "t"], mentions="fields")


@case
def nan_value_fails():
    fails(read_text, ["time vref idd", "0 nan 2e-05"], SETTLE, mentions="nan")


@case
def underscore_number_fails():
    fails(read_text, ["time vref idd", "0 0.6 2_5e-06"], SETTLE, mentions="parsed")


@case
def repeated_name_fails():
    fails(read_text, ["time vref vref idd", "0 0.6 0.6 2e-05"], SETTLE, mentions="more than once")


@case
def header_only_fails():
    fails(read_text, ["time vref idd"], SETTLE, mentions="no rows")


@case
def empty_file_fails():
    fails(read_text, [""], SETTLE, mentions="empty")


# Guard

@case
def guard_good_settle():
    vref, idd = iq.guard(load("settle_good.data", SETTLE), "settle.data")
    near(vref, 0.600, 1e-6)
    near(idd, 25e-6, 1e-6)


@case
def guard_good_op():
    vref, idd = iq.guard(load("op_good.data", ["vref", "idd"]), "op.data", transient=False)
    near(vref, 0.6004)
    near(idd, 25.3e-6)


@case
def guard_dead_settle_fails():
    fails(iq.guard, load("settle_dead.data", SETTLE), "settle.data", mentions="not alive")


@case
def guard_dead_op_fails():
    fails(iq.guard, load("op_dead.data", ["vref", "idd"]), "op.data", False, mentions="not alive")


@case
def guard_idd_just_inside():
    iq.guard(op_table(0.600, 21.1e-6), "op.data", transient=False)


@case
def guard_idd_just_outside_fails():
    fails(iq.guard, op_table(0.600, 20.9e-6), "op.data", False, mentions="idd")


@case
def guard_negative_idd_fails():
    fails(iq.guard, op_table(0.600, -25e-6), "op.data", False, mentions="idd")


@case
def guard_vref_high_just_inside():
    iq.guard(op_table(0.6299, 25e-6), "op.data", transient=False)


@case
def guard_vref_high_just_outside_fails():
    fails(iq.guard, op_table(0.6301, 25e-6), "op.data", False, mentions="vref")


@case
def guard_vref_low_just_inside():
    iq.guard(op_table(0.5701, 25e-6), "op.data", transient=False)


@case
def guard_vref_low_just_outside_fails():
    fails(iq.guard, op_table(0.5699, 25e-6), "op.data", False, mentions="vref")


@case
def guard_op_with_two_rows_fails():
    table = {"v(vdd)": [1.8, 1.8], "vref": [0.6, 0.6], "idd": [25e-6, 25e-6]}
    fails(iq.guard, table, "op.data", False, mentions="rows")


@case
def guard_averages_the_settled_end():
    table = transient_table(lambda t: 0.6 if t > 92e-6 else 0.0, lambda t: 25e-6 if t > 85e-6 else 0.0)
    vref, idd = iq.guard(table, "settle.data")
    near(vref, 0.6)
    near(idd, 25e-6)


@case
def guard_late_idd_drop_fails():
    table = transient_table(lambda t: 0.6, lambda t: 10e-6 if t > 85e-6 else 40e-6)
    fails(iq.guard, table, "settle.data", mentions="idd")


# Settling

@case
def settle_exponential():
    table = load("settle_good.data", SETTLE)
    near(iq.settle_time(table["time"], table["vref"]), 20e-6 * math.log(100), 1e-3)


@case
def settle_overshoot_from_above():
    table = transient_table(lambda t: 0.6 * (1 + 0.5 * math.exp(-t / 10e-6)) if t > 0 else 0.0, lambda t: 25e-6)
    near(iq.settle_time(table["time"], table["vref"]), 10e-6 * math.log(50), 1e-2)


@case
def settle_parked_at_0v2_fails():
    table = load("settle_0v2.data", SETTLE)
    fails(iq.settle_time, table["time"], table["vref"], mentions="final")


@case
def settle_flat_zero_fails():
    table = load("settle_flat0.data", SETTLE)
    fails(iq.settle_time, table["time"], table["vref"], mentions="final")


@case
def settle_still_moving_fails():
    table = transient_table(lambda t: 0.6 + 1e-3 * math.sin(t / 3e-6), lambda t: 25e-6)
    fails(iq.settle_time, table["time"], table["vref"], mentions="moves")


@case
def settle_without_ramp_fails():
    table = transient_table(lambda t: 0.6, lambda t: 25e-6)
    fails(iq.settle_time, table["time"], table["vref"], mentions="ramp")


@case
def startup_release_current():
    table = load("startup_good.data", ["time", "isu"])
    near(iq.tail_mean(table["time"], table["isu"], iq.IDD_TAIL), 3.5e-9, 1e-6)


@case
def startup_edges_one_rise_one_fall():
    table = load("startup_good.data", ["time", "hold", "supply"])
    assert iq.logic_edges(table["time"], table["hold"], table["supply"]) == 2


@case
def startup_edges_chatter_counted():
    table = load("startup_chatter.data", ["time", "hold", "supply"])
    assert iq.logic_edges(table["time"], table["hold"], table["supply"]) == 10


@case
def startup_edges_dead_band_keeps_state():
    time = [step * 1e-6 for step in range(6)]
    supply = [1.8] * 6
    hold = [0.0, 1.7, 0.9, 1.2, 0.7, 0.1]
    assert iq.logic_edges(time, hold, supply) == 2


@case
def startup_edges_follow_the_supply():
    # 1.0 V is high on a 1.2 V supply and in the dead band on 1.8 V
    time = [step * 1e-6 for step in range(4)]
    assert iq.logic_edges(time, [0.0, 1.0, 1.0, 0.0], [1.2, 1.2, 1.2, 1.2]) == 2
    assert iq.logic_edges(time, [0.0, 1.0, 1.0, 0.0], [1.8, 1.8, 1.8, 1.8]) == 0


@case
def startup_edges_ignore_low_supply():
    time = [step * 1e-6 for step in range(6)]
    supply = [0.1, 0.4, 0.5, 1.0, 1.8, 1.8]
    hold = [0.1, 0.4, 0.0, 0.9, 1.7, 0.0]
    assert iq.logic_edges(time, hold, supply) == 2


@case
def startup_edges_without_supply_fail():
    time = [step * 1e-6 for step in range(4)]
    fails(iq.logic_edges, time, [0.0, 0.5, 0.0, 0.0], [0.0, 0.5, 0.5, 0.5], mentions="supply")


# Temperature coefficient

@case
def tc_rising_ramp():
    table = load("tc_rising.data", ["temp", "vref"])
    tc_ppm, vref_27 = iq.box_tc(table["temp"], table["vref"])
    near(tc_ppm, 50.0, 1e-6)
    near(vref_27, 0.600, 1e-6)


@case
def tc_falling_ramp():
    table = load("tc_falling.data", ["temp", "vref"])
    tc_ppm, vref_27 = iq.box_tc(table["temp"], table["vref"])
    near(tc_ppm, 50.0, 1e-6)
    near(vref_27, 0.600, 1e-6)


@case
def tc_descending_sweep():
    table = load("tc_rising.data", ["temp", "vref"])
    tc_ppm, _ = iq.box_tc(table["temp"][::-1], table["vref"][::-1])
    near(tc_ppm, 50.0, 1e-6)


@case
def tc_coarse_peak_is_refined():
    table = load("tc_coarse_bow.data", ["temp", "vref"])
    tc_ppm, _ = iq.box_tc(table["temp"], table["vref"])
    bow = 0.2e-6 * 100 ** 2
    near(tc_ppm, bow / (0.600 - 0.2e-6 * 22 ** 2) / 145 * 1e6, 1e-6)


@case
def tc_wider_sweep_is_clipped():
    temps = [-60.0 + 5 * step for step in range(38)]
    tc_ppm, _ = iq.box_tc(temps, [0.600 + 30e-6 * (t - 27) for t in temps])
    near(tc_ppm, 50.0, 1e-9)


@case
def bow_of_a_parabola():
    # five equally spaced points of x squared leave residuals 2, -1, -2, -1, 2 about their line
    temps = [32.5 + 36.25 * x for x in (-2, -1, 0, 1, 2)]
    vrefs = [0.600 + 1e-3 * x ** 2 + 30e-6 * (t - 27) for x, t in zip((-2, -1, 0, 1, 2), temps)]
    slope, bow = iq.line_fit(temps, vrefs)
    near(bow, 2e-3, 1e-9)
    near(slope, 30e-6, 1e-9)


@case
def bow_of_an_uneven_sweep_in_both_orders():
    # a bend at the hot end alone: the line through the three cold points misses 105 C by 2 mV
    temps = [-40.0, -10.0, 20.0, 105.0]
    vrefs = [0.600, 0.600, 0.600, 0.602]
    slope, bow = iq.line_fit(temps, vrefs)
    mean_t = sum(temps) / 4
    expected_slope = sum((t - mean_t) * v for t, v in zip(temps, vrefs)) / sum((t - mean_t) ** 2 for t in temps)
    near(slope, expected_slope, 1e-9)
    residuals = [v - 0.6005 - expected_slope * (t - mean_t) for t, v in zip(temps, vrefs)]
    near(bow, max(abs(r) for r in residuals), 1e-9)
    reversed_slope, reversed_bow = iq.line_fit(temps[::-1], vrefs[::-1])
    near(reversed_bow, bow, 1e-12)
    near(reversed_slope, slope, 1e-12)


@case
def bow_of_a_straight_line_is_zero():
    temps = [-40.0, -10.0, 10.0, 27.0, 55.0, 85.0, 105.0]
    slope, bow = iq.line_fit(temps, [0.600 - 30e-6 * (t - 27) for t in temps])
    assert bow < 1e-12, f"bow {bow}"
    near(slope, -30e-6, 1e-9)


@case
def bow_of_a_short_sweep_fails():
    temps = [-10.0, 27.0, 105.0]
    fails(iq.line_fit, temps, [0.6] * 3, mentions="cover")


@case
def tc_short_sweep_fails():
    temps = [-30.0 + 5 * step for step in range(28)]
    fails(iq.box_tc, temps, [0.6] * len(temps), mentions="cover")


# Line

@case
def line_worst_in_middle():
    table = load("line_mid.data", ["supply", "vref", "tail_vsd"])
    change, headroom = iq.line_change(table["supply"], table["vref"], table["tail_vsd"])
    near(change, 0.5e-3, 1e-5)
    near(headroom, 0.22, 1e-6)


@case
def line_short_sweep_fails():
    supplies = [1.65 + 0.01 * step for step in range(34)]
    fails(iq.line_change, supplies, [0.6] * 34, [0.3] * 34, mentions="cover")


# Supply rejection

@case
def psrr_10k_between_points():
    table = load("psrr_rising.data", ["frequency", "h_mag", "vg_mag"])
    near(iq.psrr(table["frequency"], table["h_mag"]), 60.0, 1e-6)
    near(iq.tracking_error(table["frequency"], table["vg_mag"]), 0.02, 1e-6)


@case
def vg_peaking_is_a_magnitude():
    freqs = [1e3, 1e4, 1e5]
    near(iq.tracking_error(freqs, [1.0, 1.03, 1.1]), 0.03, 1e-9)


@case
def psrr_10k_outside_fails():
    freqs = [10 ** (1 + step / 10) for step in range(27)]
    fails(iq.psrr, freqs, [1e-3] * len(freqs), mentions="outside")


# Noise

@case
def noise_white_and_flicker():
    table = load("noise_flicker.data", ["frequency", "onoise"])
    expected = math.sqrt(50e-9 ** 2 * ((1e6 - 1e3) + 1e4 * math.log(1e3)))
    near(iq.integrated_noise(table["frequency"], table["onoise"]), expected, 1e-3)
    near(iq.spot_noise(table["frequency"], table["onoise"]), 50e-9 * math.sqrt(11), 1e-6)


@case
def noise_pure_flicker_exact():
    freqs = [10 ** step for step in range(1, 9)]
    onoise = [math.sqrt(1e-12 / f) for f in freqs]
    near(iq.integrated_noise(freqs, onoise), math.sqrt(1e-12 * math.log(1e3)), 1e-9)


@case
def noise_pure_white_exact():
    freqs = [10 ** (step / 2) for step in range(3, 16)]
    near(iq.integrated_noise(freqs, [40e-9] * len(freqs)), 40e-9 * math.sqrt(1e6 - 1e3), 1e-9)


@case
def noise_band_not_covered_fails():
    freqs = [10 ** (3 + step / 10) for step in range(25)]
    fails(iq.integrated_noise, freqs, [40e-9] * len(freqs), mentions="outside")


# Noise split by block

SPLIT_FREQS = [100 * 10 ** (step / 20) for step in range(81)]

# One generator of each kind that the noise run lists, with its density at every point
SPLIT_GENERATORS = {
    "onoise.m.xdut.xloop.xamp.xpair.x1.msky130_fd_pr__pfet_01v8_lvt.id": 30e-9,
    "onoise.m.xdut.xloop.xamp.xpair.x1.msky130_fd_pr__pfet_01v8_lvt.1overf": 40e-9,
    "onoise_r.xdut.xloop.xamp.xrn1.rbody_thermal": 20e-9,
    "onoise.m.xdut.xloop.xmirror.x2.msky130_fd_pr__pfet_01v8.1overf": 50e-9,
    "onoise_rbody_xdut_xloop_xcore_x53_x0_thermal": 60e-9,
    "onoise_r.xdut.xloop.xcore.x4.x1.rend1_thermal": 10e-9,
    "onoise_q.xdut.xloop.xcore.x7.qsky130_fd_pr__pnp_05v5_w0p68l0p68_ic": 15e-9,
    "onoise_rbody_xdut_xloop_xfilter_xrf01_thermal": 25e-9,
    "onoise_rbody_xdut_xloop_xtrim_xstep1a_thermal": 5e-9,
}


def split_columns(generators=SPLIT_GENERATORS, total=None):
    # each device's total sits beside its parts, as ngspice writes it
    columns = {"frequency": SPLIT_FREQS}
    devices = {}
    for name, density in generators.items():
        columns[name] = [density] * len(SPLIT_FREQS)
        for suffix in iq.NOISE_PARTS:
            if name.endswith(suffix):
                base = name[:-len(suffix)]
                devices[base] = devices.get(base, 0.0) + density * density
    for base, power in devices.items():
        columns[base] = [math.sqrt(power)] * len(SPLIT_FREQS)
    if total is None:
        total = math.sqrt(sum(density * density for density in generators.values()))
    columns["onoise_spectrum"] = [total] * len(SPLIT_FREQS)
    columns["onoise"] = columns["onoise_spectrum"]
    return columns


@case
def split_blocks_add_up():
    freq, density, flicker, closure = iq.noise_split(split_columns())
    near(closure, 0.0, absolute=1e-12)
    expected = {"amplifier_devices": math.hypot(30e-9, 40e-9), "amplifier_resistors": 20e-9, "mirror": 50e-9,
                "core_resistors": math.hypot(60e-9, 10e-9), "pnp": 15e-9, "filter": 25e-9, "rest": 5e-9}
    for block, value in expected.items():
        near(density[block][0], value, 1e-12)
    near(flicker["mirror"][0], 50e-9 ** 2, 1e-12)
    near(flicker["amplifier_devices"][0], 40e-9 ** 2, 1e-12)


@case
def split_figures_at_1khz():
    freq, density, flicker, _ = iq.noise_split(split_columns())
    figures = {block: (spot, share, band) for block, spot, share, band in iq.split_figures(freq, density, flicker)}
    near(figures["mirror"][0], 50e-9, 1e-9)
    near(figures["mirror"][1], 1.0, 1e-9)
    near(figures["amplifier_devices"][1], 0.64, 1e-9)
    near(figures["filter"][2], 25e-9 * math.sqrt(1e6 - 1e3), 1e-6)


@case
def split_missing_generator_fails():
    columns = split_columns()
    del columns["onoise_rbody_xdut_xloop_xfilter_xrf01_thermal"]
    del columns["onoise_rbody_xdut_xloop_xfilter_xrf01"]
    fails(iq.noise_split, columns, mentions="root sum square")


@case
def split_total_without_parts_counts_once():
    generators = dict(SPLIT_GENERATORS)
    columns = split_columns(generators)
    columns["onoise_r.xdut.xloop.xsettle.xrb.rend1"] = [7e-9] * len(SPLIT_FREQS)
    total = math.sqrt(sum(value * value for value in generators.values()) + 49e-18)
    columns["onoise_spectrum"] = [total] * len(SPLIT_FREQS)
    freq, density, _, closure = iq.noise_split(columns)
    near(closure, 0.0, absolute=1e-12)
    near(density["rest"][0], math.hypot(5e-9, 7e-9), 1e-12)


@case
def split_no_point_at_1khz_fails():
    columns = split_columns()
    freq, density, flicker, _ = iq.noise_split(columns)
    shifted = [f * 1.03 for f in freq]
    fails(iq.split_figures, shifted, density, flicker, mentions="no point")


@case
def split_file_with_two_scales():
    lines = [" frequency  onoise_spectrum  frequency  onoise_r.xdut.xloop.xfilter.xrf01.rbody_thermal"]
    lines += [f" {f:.8e} 2.0e-08 {f:.8e} 2.0e-08" for f in SPLIT_FREQS]
    with tempfile.TemporaryDirectory() as folder:
        columns = iq.read_spectra(text_file(folder, "spectra.data", lines))
    freq, density, _, _ = iq.noise_split(columns)
    near(density["filter"][5], 20e-9, 1e-12)


@case
def split_file_with_clashing_scales_fails():
    lines = [" frequency  onoise_spectrum  frequency"]
    lines += [f" {f:.8e} 2.0e-08 {2 * f:.8e}" for f in SPLIT_FREQS]
    with tempfile.TemporaryDirectory() as folder:
        fails(iq.read_spectra, text_file(folder, "spectra.data", lines), mentions="twice")


# Loop

@case
def loop_two_pole():
    table = load("loop_two_pole.data", ["frequency", "t_re", "t_im"])
    margin, gain_db, crossover = iq.phase_margin(table["frequency"], table["t_re"], table["t_im"])
    gain = math.sqrt((1 + 1e8) * 1.25)
    near(margin, 180 - math.degrees(math.atan(1e4) + math.atan(0.5)), 1e-6)
    near(gain_db, 20 * math.log10(gain / math.sqrt((1 + 1e-4) * (1 + 0.25e-12))), 1e-6)
    near(crossover, 1e6, 1e-6)


@case
def loop_sign_flipped_fails():
    table = load("loop_flipped.data", ["frequency", "t_re", "t_im"])
    fails(iq.phase_margin, table["frequency"], table["t_re"], table["t_im"], mentions="sign")


@case
def loop_past_180_unwraps():
    freqs = [10 ** (step / 10) for step in range(81)] + [2e6]
    freqs = sorted(freqs)
    loop = [5 ** 1.5 / (1 + 1j * f / 1e6) ** 3 for f in freqs]
    margin, _, crossover = iq.phase_margin(freqs, [t.real for t in loop], [t.imag for t in loop])
    near(margin, 180 - 3 * math.degrees(math.atan(2)), 1e-6)
    near(crossover, 2e6, 1e-6)


@case
def loop_gain_below_one_fails():
    freqs = [10 ** (step / 5) for step in range(41)]
    loop = [0.5 / (1 + 1j * f / 1e3) for f in freqs]
    fails(iq.phase_margin, freqs, [t.real for t in loop], [t.imag for t in loop], mentions="below 1")


@case
def loop_never_crosses_fails():
    freqs = [10 ** (step / 5) for step in range(21)]
    loop = [1e3 / (1 + 1j * f / 1e3) for f in freqs]
    fails(iq.phase_margin, freqs, [t.real for t in loop], [t.imag for t in loop], mentions="never")


# Loop return ratio at a loaded cut

LOOP_DECK = CASES / "loop_two_stage.sp"
LOOP_BENCH = ROOT / "benches" / "loop.sp"
LOOP_PROBE_BEGIN = "* return ratio at the cut"
# Elements of the two-stage loop, as in loop_two_stage.sp
TWO_STAGE = {"gm1": 8e-6, "r1": 50e6, "c1": 50e-15, "gm2": 50e-6, "r2": 2e6, "c2": 0.2e-12, "cc": 2e-12,
       "cl": 6e-12, "rl": 1e9}
# An unloaded break's reading of the same loop, with vga carrying its own stage alone
UNLOADED_CONTROL = """\
save v(vgu) v(vgau)
ac dec 20 10 100meg
let tu_re = real(-v(vgau) / v(vgu))
let tu_im = imag(-v(vgau) / v(vgu))
wrdata unloaded.data tu_re tu_im
"""


def two_stage_ratio(f, loaded):
    # nodal equations of n1 and vga with vg driven by 1 V and no current drawn at the first stage's input
    s = 2j * math.pi * f
    load = 1 / TWO_STAGE["rl"] + s * TWO_STAGE["cl"] if loaded else 0
    a11 = 1 / TWO_STAGE["r1"] + s * (TWO_STAGE["c1"] + TWO_STAGE["cc"])
    a12 = -s * TWO_STAGE["cc"]
    a21 = TWO_STAGE["gm2"] - s * TWO_STAGE["cc"]
    a22 = 1 / TWO_STAGE["r2"] + s * (TWO_STAGE["c2"] + TWO_STAGE["cc"]) + load
    output = -a21 * TWO_STAGE["gm1"] / (a11 * a22 - a12 * a21)
    return -output


def two_stage_margin(loaded):
    # bisect |T| = 1 on a log scale, then unwrap the phase along a fine grid up to the crossover
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_stage_ratio(middle, loaded)) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    previous = two_stage_ratio(1.0, loaded)
    phase = math.atan2(previous.imag, previous.real)
    for step in range(1, 2001):
        ratio = two_stage_ratio(crossover ** (step / 2000), loaded)
        phase += math.atan2((ratio / previous).imag, (ratio / previous).real)
        previous = ratio
    return 180 + math.degrees(phase), crossover


def probe_commands():
    lines = LOOP_BENCH.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(LOOP_PROBE_BEGIN)]
    if len(starts) != 1:
        raise AssertionError(f"{LOOP_BENCH.name} has {len(starts)} lines starting {LOOP_PROBE_BEGIN!r}")
    end = next(index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".endc"))
    return lines[starts[0]:end]


def run_two_stage_loop(folder):
    # the two-stage loop with the loop bench's own probe commands, and an unloaded break beside it
    deck = []
    for line in LOOP_DECK.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            line = f".include {(CASES / fields[1]).resolve()}"
        deck.append(line)
    deck += [".control", "set wr_singlescale", "set wr_vecnames"] + probe_commands()
    deck += [UNLOADED_CONTROL, ".endc", ".end"]
    path = Path(folder) / "two_stage.sp"
    path.write_text("\n".join(deck) + "\n")
    print("running ngspice on the two-stage loop", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise AssertionError(f"ngspice failed on the two-stage loop (exit {result.returncode})")
    voltage_run = iq.read_data(str(Path(folder) / "inject_v.data"), ["frequency", "vx_re", "vx_im", "vy_re", "vy_im"])
    current_run = iq.read_data(str(Path(folder) / "inject_i.data"), ["frequency", "id_re", "id_im", "il_re", "il_im"])
    unloaded = iq.read_data(str(Path(folder) / "unloaded.data"), ["frequency", "tu_re", "tu_im"])
    return voltage_run, current_run, unloaded


@case
def loop_loaded_cut_known_answer():
    with tempfile.TemporaryDirectory() as folder:
        voltage_run, current_run, unloaded = run_two_stage_loop(folder)
    freqs = voltage_run["frequency"]
    t_re, t_im = iq.return_ratio(voltage_run, current_run)

    # every point against the closed form
    for f, real, imaginary in zip(freqs, t_re, t_im):
        expected = two_stage_ratio(f, loaded=True)
        assert abs(complex(real, imaginary) - expected) < 1e-6 * abs(expected), \
            f"T at {f:g} Hz is {complex(real, imaginary)}, expected {expected}"

    # margin and crossover
    margin, _, crossover = iq.phase_margin(freqs, t_re, t_im)
    expected_margin, expected_crossover = two_stage_margin(loaded=True)
    near(margin, expected_margin, absolute=0.2)
    near(crossover, expected_crossover, 0.01)

    # the unloaded break reads the same loop with a visibly wrong margin
    old_margin, _, _ = iq.phase_margin(unloaded["frequency"], unloaded["tu_re"], unloaded["tu_im"])
    unloaded_margin, _ = two_stage_margin(loaded=False)
    near(old_margin, unloaded_margin, absolute=0.2)
    assert old_margin - margin > 15, f"unloaded {old_margin:.2f} deg against loaded {margin:.2f} deg"
    print(f"two-stage loop: {margin:.2f} deg loaded (closed form {expected_margin:.2f}), "
          f"{old_margin:.2f} deg from the unloaded break", flush=True)


def injection_runs(voltage_ratio, current_ratio, freqs):
    # data of the two runs that give these ratios, with unequal magnitudes on each side
    voltage_run = {"frequency": list(freqs), "vx_re": [], "vx_im": [], "vy_re": [], "vy_im": []}
    current_run = {"frequency": list(freqs), "id_re": [], "id_im": [], "il_re": [], "il_im": []}
    for f in freqs:
        vx = complex(0.3, -0.1)
        vy = -voltage_ratio(f) * vx
        loaded = complex(-0.02, 0.7)
        driven = -current_ratio(f) * loaded
        for run, name, value in ((voltage_run, "vx", vx), (voltage_run, "vy", vy),
                                 (current_run, "id", driven), (current_run, "il", loaded)):
            run[name + "_re"].append(value.real)
            run[name + "_im"].append(value.imag)
    return voltage_run, current_run


@case
def loop_return_ratio_thevenin():
    # a driver of gain A and output impedance Zo into a load Zl: T = A Zl / (Zl + Zo)
    freqs = [10 ** (step / 4) for step in range(33)]
    gain = lambda f: 1e4 / (1 + 1j * f / 1e3)
    output = lambda f: 1e5 / (1 + 1j * f / 1e6)
    load = lambda f: 1 / (2j * math.pi * f * 1e-12)
    voltage_ratio = lambda f: gain(f) + output(f) / load(f)
    current_ratio = lambda f: (gain(f) + 1) * load(f) / output(f)
    voltage_run, current_run = injection_runs(voltage_ratio, current_ratio, freqs)
    t_re, t_im = iq.return_ratio(voltage_run, current_run)
    for f, real, imaginary in zip(freqs, t_re, t_im):
        expected = gain(f) * load(f) / (load(f) + output(f))
        assert abs(complex(real, imaginary) - expected) < 1e-9 * abs(expected), f"T at {f:g} Hz"


@case
def loop_injections_on_other_frequencies_fail():
    freqs = [10 ** (step / 4) for step in range(9)]
    voltage_run, current_run = injection_runs(lambda f: 100.0, lambda f: 50.0, freqs)
    current_run["frequency"] = [f * 1.01 for f in freqs]
    fails(iq.return_ratio, voltage_run, current_run, mentions="same frequencies")


@case
def loop_injection_that_reaches_no_side_fails():
    freqs = [10 ** (step / 4) for step in range(9)]
    voltage_run, current_run = injection_runs(lambda f: 100.0, lambda f: 50.0, freqs)
    current_run["il_re"][4] = current_run["il_im"][4] = 0.0
    fails(iq.return_ratio, voltage_run, current_run, mentions="no current")


# Filter

@case
def filter_one_pole_rc():
    table = load("filter_rc.data", ["frequency", "h_mag"])
    near(iq.filter_tau(table["frequency"], table["h_mag"]), 10e-6, 1e-5)


@case
def filter_corner_between_points():
    freqs = [10 ** (1 + step / 20) for step in range(121)]
    corner = 1 / (2 * math.pi * 7e-6)
    near(iq.filter_tau(freqs, [0.8 / math.sqrt(1 + (f / corner) ** 2) for f in freqs]), 7e-6, 2e-3)


@case
def filter_never_falls_fails():
    freqs = [10 ** (1 + step / 10) for step in range(31)]
    fails(iq.filter_tau, freqs, [0.8 / math.sqrt(1 + (f / 1e6) ** 2) for f in freqs], mentions="never")


# Trim ladder

@case
def ladder_sorted():
    table = load("ladder_sorted.data", ["code", "vtap"])
    down, up, step_max, step_min = iq.ladder(table["code"], table["vtap"])
    near(down, 8.0, 1e-6)
    near(up, 7.0, 1e-6)
    near(step_max, 1.2, 1e-6)
    near(step_min, 0.8, 1e-6)


@case
def ladder_shuffled():
    table = load("ladder_shuffled.data", ["code", "vtap"])
    down, up, step_max, step_min = iq.ladder(table["code"], table["vtap"])
    near(down, 8.0, 1e-6)
    near(up, 7.0, 1e-6)
    near(step_max, 1.2, 1e-6)
    near(step_min, 0.8, 1e-6)


@case
def ladder_negative_step_kept():
    taps = [0.552 + 0.006 * code for code in range(16)]
    taps[4] = taps[5] + 0.003
    _, _, _, step_min = iq.ladder(list(range(16)), taps)
    near(step_min, 100 * -0.003 / taps[8], 1e-6)


@case
def ladder_missing_code_fails():
    table = load("ladder_sorted.data", ["code", "vtap"])
    fails(iq.ladder, table["code"][:15], table["vtap"][:15], mentions="exactly")


@case
def ladder_repeated_code_fails():
    table = load("ladder_sorted.data", ["code", "vtap"])
    codes = table["code"][:15] + [7.0]
    fails(iq.ladder, codes, table["vtap"], mentions="exactly")


@case
def ladder_best_code():
    taps = [0.552 + 0.0065 * code for code in range(16)]
    code, error = iq.best_code(list(range(16)), taps)
    near(code, 7, 0)
    near(error, abs(taps[7] - 0.600), 1e-12)


@case
def ladder_best_code_reversed_order():
    taps = [0.552 + 0.0065 * code for code in range(16)]
    code, error = iq.best_code(list(range(15, -1, -1)), taps[::-1])
    near(code, 7, 0)
    near(error, abs(taps[7] - 0.600), 1e-12)


@case
def ladder_best_code_out_of_range():
    taps = [0.620 + 0.0065 * code for code in range(16)]
    code, error = iq.best_code(list(range(16)), taps)
    near(code, 0, 0)
    near(error, 0.020, 1e-12)


@case
def ladder_best_code_needs_every_code():
    table = load("ladder_sorted.data", ["code", "vtap"])
    fails(iq.best_code, table["code"][:15], table["vtap"][:15], mentions="exactly")


# Bypass switch and timer

def tap_trace(t):
    return 0.6 * (1 - math.exp(-(t - 20e-6) / 25e-6))


@case
def bypass_opening_known_answer():
    table = load("bypass_good.data", BYPASS)
    opening = iq.bypass_opening(table["time"], table["vref"], table["tap"], table["bypass"], table["ready"],
                                table["supply"], RELEASE_S)
    near(opening["open"], 300.5e-6, 1e-9)
    near(opening["offset"], -20e-6, 1e-6)
    near(opening["step"], 50e-6 + tap_trace(301.2e-6) - tap_trace(299.8e-6), 1e-4)
    near(opening["ready"], 301.5e-6, 1e-9)


@case
def bypass_track_time_known_answer():
    table = load("bypass_good.data", BYPASS)
    # VREF sits 20 uV under the tap, so it enters the 0.6 mV band where 0.6 exp(-x) = 0.58 mV
    entry = 20e-6 + 25e-6 * math.log(0.6 / 0.58e-3)
    near(iq.track_time(table["time"], table["vref"], table["tap"], RELEASE_S), entry - RELEASE_S, 1e-4)


@case
def bypass_last_of_several_openings():
    table = load("bypass_twice.data", BYPASS)
    opening = iq.bypass_opening(table["time"], table["vref"], table["tap"], table["bypass"], table["ready"],
                                table["supply"], RELEASE_S)
    near(opening["open"], 300.5e-6, 1e-9)
    assert iq.logic_edges(table["time"], table["bypass"], table["supply"]) == 4


@case
def bypass_crossings_in_both_directions():
    time = [step * 1e-6 for step in range(11)]
    supply = [1.8] * 11
    level = [1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8]
    falls = iq.logic_crossings(time, level, supply, 0.5, False)
    rises = iq.logic_crossings(time, level, supply, 0.5, True)
    assert [round(t * 1e7) for t in falls] == [15, 55], f"falls {falls}"
    assert [round(t * 1e7) for t in rises] == [35, 85], f"rises {rises}"
    near(iq.last_crossing(time, level, supply, 0.5, False, "level"), 5.5e-6, 1e-9)
    near(iq.last_crossing(time[::-1][::-1], level, supply, 0.5, True, "level"), 8.5e-6, 1e-9)


@case
def bypass_never_opening_fails():
    table = load("bypass_stuck.data", BYPASS)
    fails(iq.bypass_opening, table["time"], table["vref"], table["tap"], table["bypass"], table["ready"],
          table["supply"], RELEASE_S, mentions="bypass never falls")


@case
def bypass_opening_before_release_fails():
    table = load("bypass_good.data", BYPASS)
    fails(iq.bypass_opening, table["time"], table["vref"], table["tap"], table["bypass"], table["ready"],
          table["supply"], 400e-6, mentions="not one edge after the release")


@case
def bypass_opening_at_the_end_fails():
    table = load("bypass_good.data", BYPASS)
    cut = {name: values[:302] for name, values in table.items()}
    fails(iq.bypass_opening, cut["time"], cut["vref"], cut["tap"], cut["bypass"], cut["ready"], cut["supply"],
          RELEASE_S, mentions="too near an end")


@case
def bypass_ready_before_opening_fails():
    table = load("bypass_ready_early.data", BYPASS)
    fails(iq.bypass_opening, table["time"], table["vref"], table["tap"], table["bypass"], table["ready"],
          table["supply"], RELEASE_S, mentions="before the switch opened")


@case
def bypass_unsettled_vref_fails():
    table = load("bypass_short.data", BYPASS)
    fails(iq.track_time, table["time"], table["vref"], table["tap"], RELEASE_S, mentions="end of the run")


@case
def bypass_late_release_fails():
    table = load("bypass_good.data", BYPASS)
    fails(iq.track_time, table["time"], table["vref"], table["tap"], 400e-6, mentions="from the release on")


@case
def bypass_garbled_trace_fails():
    lines = (CASES / "bypass_good.data").read_text().splitlines()
    lines[250] = lines[250].replace("e-01", "e-0l", 1)
    fails(read_text, lines, BYPASS, mentions="cannot be parsed")


@case
def hot_offset_in_both_orders():
    near(iq.hot_offset(load("hot_good.data", ["temp", "vref", "tap"])), 12e-6, 1e-6)
    swapped = {"temp": [105.0], "vref": [0.6], "tap": [0.600012]}
    near(iq.hot_offset(swapped), 12e-6, 1e-6)


@case
def hot_offset_at_27c_fails():
    fails(iq.hot_offset, load("hot_at_27.data", ["temp", "vref", "tap"]), mentions="not 105 C")


@case
def hot_offset_dead_vref_fails():
    fails(iq.hot_offset, {"temp": [105.0], "vref": [0.002], "tap": [0.6]}, mentions="vref")


@case
def op_with_bypass_closed_fails():
    fails(iq.released_logic, load("op_closed.data", ["bypass", "ready", "supply"]), "op.data",
          mentions="released state")


@case
def op_released_logic_passes():
    iq.released_logic(load("op_good.data", ["bypass", "ready", "supply"]), "op.data")


@case
def window_mean_of_a_ramp():
    time = [step * 1e-6 for step in range(11)]
    near(iq.window_mean(time, [t * 1e6 for t in time], 2.5e-6, 7.5e-6), 5.0, 1e-12)


@case
def window_mean_outside_fails():
    time = [step * 1e-6 for step in range(11)]
    fails(iq.window_mean, time, time, 5e-6, 12e-6, mentions="outside the run")


# Command line

@case
def cli_tc_good_folder():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "tc", {**GOOD_SUPPORT, "tc_tap_falling.data": "tc.data"})
    assert code == 0, f"exit status {code}, lines {lines}"
    assert lines[:4] == ["tc_ppm = 50", "vref_27_v = 0.6", "tap_offset_uv = 2", "tap_drift_uv = 0.4"], f"printed {lines}"
    figures = dict(line.split(" = ") for line in lines[4:])
    assert sorted(figures) == ["bow_mv", "hot_offset_uv", "slope_ppm"], f"printed {lines}"
    near(float(figures["hot_offset_uv"]), 12.0, 1e-4)
    assert float(figures["bow_mv"]) < 1e-9, f"a straight ramp printed bow {figures['bow_mv']} mV"
    near(float(figures["slope_ppm"]), -50.0, 1e-4)


@case
def cli_folder_from_environment():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "vref", {"settle_good.data": "settle.data"}, env_folder=True)
    assert code == 0 and lines == ["vref_v = 0.6"], f"exit status {code}, printed {lines}"


@case
def cli_dead_op_folder_fails():
    files = {"settle_good.data": "settle.data", "op_dead.data": "op.data", "psrr_rising.data": "psrr.data"}
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "psrr", files)
    one_error(code, lines)
    assert "op.data" in lines[0], f"printed {lines}"


@case
def cli_dead_tc_point_fails():
    files = {"settle_good.data": "settle.data", "tap_good.data": "tap.data", "tc_tap_dead_point.data": "tc.data"}
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "tc", files)
    one_error(code, lines)
    assert "tc.data at 60 C" in lines[0], f"printed {lines}"


@case
def cli_unsettled_tap_fails():
    files = {**GOOD_SUPPORT, "tc_tap_drifting.data": "tc.data"}
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "tc", files)
    one_error(code, lines)
    assert "tc.data at -40 C" in lines[0] and "moves" in lines[0], f"printed {lines}"


@case
def cli_tc_without_tap_file_fails():
    files = {"settle_good.data": "settle.data", "tc_tap_falling.data": "tc.data"}
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "tc", files)
    one_error(code, lines)
    assert "tap.data" in lines[0], f"printed {lines}"


@case
def cli_missing_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "tc", GOOD_SUPPORT)
    one_error(code, lines)
    assert "tc.data" in lines[0], f"printed {lines}"


@case
def cli_unknown_bench_fails():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "bogus", {})
    one_error(code, lines)


@case
def cli_every_bench_prints_its_figures():
    benches = {
        "vref": ({}, {"vref_v": 0.6}),
        "iq": ({}, {"idd_ua": 25.0}),
        "startup": ({"startup_good.data": "startup.data", "bypass_good.data": "bypass.data"},
                    {"t_settle_us": 92.1, "isu_release_na": 3.5, "vref_final_v": 0.6,
                     "hold_edges": 2, "idd_peak_ua": 25.0, "t_release_us": RELEASE_S * 1e6,
                     "t_track_us": TRACK_US, "timer_us": 300.5 - RELEASE_S * 1e6,
                     "timer_cover": (300.5 - RELEASE_S * 1e6) / TRACK_US, "open_offset_uv": -20.0,
                     "open_step_uv": 50.46, "t_ready_us": 301.5, "bypass_edges": 2, "ready_edges": 1}),
        "tc": ({"tc_tap_falling.data": "tc.data"},
               {"tc_ppm": 50.0, "vref_27_v": 0.6, "tap_offset_uv": 2.0, "tap_drift_uv": 0.4, "bow_mv": 0.0,
                "slope_ppm": -50.0, "hot_offset_uv": 12.0}),
        "leak": ({"leak_good.data": "leak.data"}, {"leak_pa": 3.5, "rf_open_mohm": 1.0, "rf_lowered_pct": 3e-9}),
        "timer": ({"timer_good.data": "timer.data"},
                  {"timer_us": 200.0, "idd_running_na": 300.0, "idd_static_na": 0.02, "bypass_edges": 2,
                   "ready_edges": 1}),
        "line": ({"line_mid.data": "line.data"}, {"dvref_mv": 0.5, "tail_vsd_min_v": 0.22}),
        "psrr": ({"psrr_rising.data": "psrr.data"}, {"psrr_10k_db": 60.0, "vg_track_10k_pct": 2.0}),
        "noise": ({"noise_flicker.data": "noise.data"}, {"vn_uvrms": 51.67, "en_1k_nv": 165.8}),
        "loop": ({"loop_loaded_v.data": "inject_v.data", "loop_loaded_i.data": "inject_i.data"},
                 {"pm_deg": 63.44, "loop_gain_db": 80.97, "f_cross_hz": 1e6}),
        "filter": ({"filter_rc.data": "filter.data"}, {"tau_us": 10.0}),
        "ladder": ({"ladder_shuffled.data": "ladder.data"},
                   {"down_pct": 8.0, "up_pct": 7.0, "step_max_pct": 1.2, "step_min_pct": 0.8,
                    "best_code": 8, "best_err_mv": 0.0}),
    }
    for bench, (files, expected) in benches.items():
        with tempfile.TemporaryDirectory() as folder:
            code, lines = run_folder(folder, bench, {**GOOD_SUPPORT, **files})
        assert code == 0, f"{bench}: exit status {code}, lines {lines}"
        figures = figures_of(lines)
        assert list(figures) == list(expected), f"{bench}: printed {lines}"
        for name, value in expected.items():
            assert math.isclose(figures[name], value, rel_tol=1e-3, abs_tol=1e-9), \
                f"{bench}: {name} = {figures[name]}, expected {value}"


@case
def cli_release_current_is_a_magnitude():
    with tempfile.TemporaryDirectory() as folder:
        table = load("startup_good.data", ["time", "isu", "hold", "supply"])
        rows = [f"{t: .8e} {-i: .8e} {h: .8e} {s: .8e}"
                for t, i, h, s in zip(table["time"], table["isu"], table["hold"], table["supply"])]
        text_file(folder, "startup.data", ["time isu hold supply"] + rows)
        code, lines = run_folder(folder, "startup", STARTUP_SUPPORT)
    assert code == 0, f"exit status {code}, lines {lines}"
    near(figures_of(lines)["isu_release_na"], 3.5, 1e-4)


@case
def cli_startup_without_hold_fails():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "startup", {"settle_good.data": "settle.data", "startup_no_hold.data": "startup.data"})
    one_error(code, lines)
    assert "hold" in lines[0], f"printed {lines}"


@case
def cli_startup_chatter_prints_ten_edges():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "startup", {**STARTUP_SUPPORT, "startup_chatter.data": "startup.data"})
    assert code == 0, f"exit status {code}, lines {lines}"
    assert figures_of(lines)["hold_edges"] == 10, f"printed {lines}"


@case
def cli_startup_without_bypass_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "startup", {"settle_good.data": "settle.data", "startup_good.data": "startup.data"})
    one_error(code, lines)
    assert "bypass.data" in lines[0], f"printed {lines}"


@case
def cli_psrr_with_bypass_closed_fails():
    files = {"settle_good.data": "settle.data", "op_closed.data": "op.data", "psrr_rising.data": "psrr.data"}
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "psrr", files)
    one_error(code, lines)
    assert "released state" in lines[0], f"printed {lines}"


@case
def cli_tc_without_hot_file_fails():
    files = {"settle_good.data": "settle.data", "tap_good.data": "tap.data", "tc_tap_falling.data": "tc.data"}
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "tc", files)
    one_error(code, lines)
    assert "hot.data" in lines[0], f"printed {lines}"


@case
def cli_leak_is_a_magnitude():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "leak", {"leak_inward.data": "leak.data"})
    assert code == 0, f"exit status {code}, lines {lines}"
    near(figures_of(lines)["leak_pa"], 3.5, 1e-6)


@case
def cli_leak_negative_rf_fails():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "leak", {"leak_negative_rf.data": "leak.data"})
    one_error(code, lines)
    assert "rf" in lines[0], f"printed {lines}"


@case
def cli_timer_ready_early_fails():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "timer", {"timer_ready_early.data": "timer.data"})
    one_error(code, lines)
    assert "before the switch opened" in lines[0], f"printed {lines}"


@case
def cli_timer_ending_in_static_window_fails():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "timer", {"timer_late.data": "timer.data"})
    one_error(code, lines)
    assert "static current" in lines[0], f"printed {lines}"


@case
def cli_loop_without_current_injection_fails():
    files = {**GOOD_SUPPORT, "loop_loaded_v.data": "inject_v.data"}
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "loop", files)
    one_error(code, lines)
    assert "inject_i.data" in lines[0], f"printed {lines}"


@case
def cli_bench_without_guard_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        code, lines = run_folder(folder, "psrr", {"settle_good.data": "settle.data", "psrr_rising.data": "psrr.data"})
    one_error(code, lines)
    assert "op.data" in lines[0], f"printed {lines}"


# Runner

def listed_misses():
    if not KNOWN_MISSES.exists():
        return set()
    names = set()
    for line in KNOWN_MISSES.read_text().splitlines():
        name = line.split("#", 1)[0].strip()
        if name:
            names.add(name)
    return names


def main():
    listed = listed_misses()
    passed = failed = 0
    unlisted_failure = False
    for function in REGISTERED:
        name = function.__name__
        try:
            function()
        except Exception as exc:
            failed += 1
            if name in listed:
                print(f"miss {name} (listed)", flush=True)
            else:
                unlisted_failure = True
                print(f"FAIL {name}: {type(exc).__name__}: {exc}", flush=True)
            continue
        passed += 1
        if name in listed:
            print(f"pass {name} (listed in known_misses.txt, so it can come off the list)", flush=True)
        else:
            print(f"pass {name}", flush=True)

    # flag stale entries
    for name in sorted(listed - {function.__name__ for function in REGISTERED}):
        print(f"note: known_misses.txt lists {name}, which is not a case", flush=True)

    print(f"{passed} passed, {failed} failed")
    return 1 if unlisted_failure else 0


if __name__ == "__main__":
    sys.exit(main())
