"""iridium-quiet bench measurements"""

import math
import os
import re
import sys
from bisect import bisect_left

# operating point guard
IDD_BUDGET_A = 30e-6
IDD_FRACTION = 0.7
VREF_NOMINAL_V = 0.600
VREF_WINDOW_V = 0.030

# settled windows, as fractions of the run
VREF_TAIL = 0.05
IDD_TAIL = 0.10
QUIET_TAIL = 0.10

# settling
SETTLE_BAND = 0.01
FINAL_TOLERANCE = 0.05
QUIET_LIMIT = 0.001

# start-up logic levels, as shares of the supply
LOGIC_SUPPLY_V = 0.6
LOGIC_HIGH = 0.7
LOGIC_LOW = 0.3

# bypass switch and READY
TRACK_BAND = 0.001
LOGIC_MIDDLE = 0.5
OPEN_GUARD_S = 0.5e-6

# temperature coefficient
TC_LOW_C = -40.0
TC_HIGH_C = 105.0
TC_SPAN_K = 145.0
TC_REFERENCE_C = 27.0
TC_COVER_C = 0.5
TAP_DRIFT_LIMIT_V = 5e-6

# line regulation
LINE_LOW_V = 1.62
LINE_HIGH_V = 1.98
LINE_COVER_V = 1e-3

# frequency points
PSRR_HZ = 10e3
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e6
SPOT_NOISE_HZ = 1e3
FREQUENCY_SLACK_DECADES = 1e-6

# noise split by block
NOISE_BLOCKS = ("amplifier_devices", "amplifier_resistors", "mirror", "core_resistors", "pnp", "filter", "rest")
SPLIT_CLOSURE = 0.01
# Parts that ngspice lists under a device's own total: MOS, resistor and bipolar generators
NOISE_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd", ".rg",
               ".rs", "_thermal", "_1overf", "_re", "_rc", "_rb", "_ic", "_ib")
FLICKER_PARTS = (".1overf", "_1overf")
BLOCK_INSTANCES = {"xamp": "amplifier", "xmirror": "mirror", "xcore": "core", "xfilter": "filter"}

# trim ladder
LADDER_CODES = 16
LADDER_MID_CODE = 8

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = {"nan", "inf", "infinity"}


class MeasureError(Exception):
    pass


# Data files

def read_data(path, columns):
    name = os.path.basename(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{name} is missing from {os.path.dirname(path) or '.'}") from None
    except (OSError, UnicodeError) as exc:
        raise MeasureError(f"{name} cannot be read ({exc})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{name} is empty")

    # check the header
    header = rows[0][1]
    if len(set(header)) != len(header):
        repeated = sorted({vector for vector in header if header.count(vector) > 1})
        raise MeasureError(f"{name} names {', '.join(repeated)} more than once")
    absent = [column for column in columns if column not in header]
    if absent:
        raise MeasureError(f"{name} has no column {', '.join(absent)} (header: {' '.join(header)})")

    # parse the rows
    table = {vector: [] for vector in header}
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{name} line {number} has {len(fields)} fields for {len(header)} names")
        for vector, field in zip(header, fields):
            if field.lower().lstrip("+-") in NOT_FINITE:
                raise MeasureError(f"{name} line {number} gives {vector} = {field}")
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{name} line {number} cannot be parsed at {field!r}")
            table[vector].append(float(field))
    if not table[header[0]]:
        raise MeasureError(f"{name} has a header and no rows")
    return table


# Interpolation helpers

def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    index = bisect_left(xs, x)
    if xs[index] == x:
        return ys[index]
    left = index - 1
    return ys[left] + (ys[index] - ys[left]) * (x - xs[left]) / (xs[index] - xs[left])


def sort_by(xs, *columns):
    order = sorted(range(len(xs)), key=xs.__getitem__)
    return [[column[index] for index in order] for column in (xs,) + columns]


def span_values(xs, ys, low, high):
    low = max(low, xs[0])
    high = min(high, xs[-1])
    inside = [y for x, y in zip(xs, ys) if low < x < high]
    return [interpolate(xs, ys, low), interpolate(xs, ys, high)] + inside


def check_frequency(freq):
    if any(not f > 0 for f in freq):
        raise MeasureError("frequency holds a point at or below 0 Hz")
    if any(not later > earlier for earlier, later in zip(freq, freq[1:])):
        raise MeasureError("frequency does not rise from point to point")


def covered_log(freq, at):
    # Accept a point a hair outside the data, because ngspice steps frequency by repeated multiplication.
    position = math.log10(at)
    first, last = math.log10(freq[0]), math.log10(freq[-1])
    if position < first - FREQUENCY_SLACK_DECADES or position > last + FREQUENCY_SLACK_DECADES:
        raise MeasureError(f"{at:g} Hz lies outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return min(max(position, first), last)


def at_log_frequency(freq, values, at):
    check_frequency(freq)
    position = covered_log(freq, at)
    return interpolate([math.log10(f) for f in freq], values, position)


def log_levels(values, what):
    if any(not value > 0 for value in values):
        raise MeasureError(f"{what} holds a point at or below 0, so it has no level in dB")
    return [math.log10(value) for value in values]


def falling_through(freq, levels, level):
    # first crossing downward, linear in log f
    positions = [math.log10(f) for f in freq]
    for index in range(len(levels) - 1):
        upper, lower = levels[index], levels[index + 1]
        if upper >= level > lower:
            share = (upper - level) / (upper - lower)
            return index, share, positions[index] + share * (positions[index + 1] - positions[index])
    return None


# Transient windows

def check_time(time):
    if len(time) < 2 or not time[-1] > time[0]:
        raise MeasureError("the transient has no length")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("time runs backward")


def tail_start(time, fraction):
    return time[-1] - fraction * (time[-1] - time[0])


def tail_mean(time, values, fraction):
    check_time(time)
    begin = tail_start(time, fraction)
    area = 0.0
    previous_time, previous_value = begin, interpolate(time, values, begin)
    for moment, value in zip(time, values):
        if moment > begin:
            area += 0.5 * (value + previous_value) * (moment - previous_time)
            previous_time, previous_value = moment, value
    return area / (time[-1] - begin)


def tail_values(time, values, fraction):
    check_time(time)
    begin = tail_start(time, fraction)
    return [interpolate(time, values, begin)] + [v for t, v in zip(time, values) if t > begin]


# Measures

def guard(table, source, transient=True):
    if transient:
        vref = tail_mean(table["time"], table["vref"], VREF_TAIL)
        idd = tail_mean(table["time"], table["idd"], IDD_TAIL)
    else:
        if len(table["vref"]) != 1:
            raise MeasureError(f"{source} holds {len(table['vref'])} rows instead of one operating point")
        vref, idd = table["vref"][0], table["idd"][0]

    # collect every bound that fails
    faults = []
    idd_floor = IDD_FRACTION * IDD_BUDGET_A
    if not idd > idd_floor:
        faults.append(f"idd {idd * 1e6:.4g} uA is not above {idd_floor * 1e6:.4g} uA")
    if not abs(vref - VREF_NOMINAL_V) <= VREF_WINDOW_V:
        faults.append(f"vref {vref:.4g} V is not within {VREF_WINDOW_V:g} V of {VREF_NOMINAL_V:g} V")
    if faults:
        raise MeasureError(f"guard on {source}: {' and '.join(faults)}, so the operating point is not alive")
    return vref, idd


def settle_time(time, vref):
    final = tail_mean(time, vref, VREF_TAIL)
    if not abs(final - VREF_NOMINAL_V) <= FINAL_TOLERANCE * VREF_NOMINAL_V:
        raise MeasureError(f"final vref {final:.4g} V is not within {FINAL_TOLERANCE:.0%} of {VREF_NOMINAL_V:g} V")

    # require a quiet end of run
    tail = tail_values(time, vref, QUIET_TAIL)
    movement = max(tail) - min(tail)
    if not movement < QUIET_LIMIT * final:
        raise MeasureError(f"vref still moves {movement * 1e3:.4g} mV over the last {QUIET_TAIL:.0%} of the run")

    # find the last sample outside the band
    band = SETTLE_BAND * final
    outside = [index for index, value in enumerate(vref) if abs(value - final) > band]
    if not outside:
        raise MeasureError("vref is inside the settling band from the first sample, so the supply ramp is missing")
    last = outside[-1]

    # interpolate the entry into the band
    edge = final + band if vref[last] > final else final - band
    share = (edge - vref[last]) / (vref[last + 1] - vref[last])
    return time[last] + share * (time[last + 1] - time[last])


def logic_edges(time, level, supply):
    # Count changes of state, with a dead band between the thresholds. Below LOGIC_SUPPLY_V the
    # logic has no level, so those samples are passed over, and the count starts from low.
    check_time(time)
    if not max(supply) > LOGIC_SUPPLY_V:
        raise MeasureError(f"the supply never rises above {LOGIC_SUPPLY_V:g} V, so the logic has no level")
    state = 0
    edges = 0
    for value, rail in zip(level, supply):
        if rail < LOGIC_SUPPLY_V:
            continue
        if state == 0 and value > LOGIC_HIGH * rail:
            state, edges = 1, edges + 1
        elif state == 1 and value < LOGIC_LOW * rail:
            state, edges = 0, edges + 1
    return edges


def logic_crossings(time, level, supply, share, rising):
    # Times where the level passes share x supply in one direction, over samples where the logic has a level
    check_time(time)
    crossings = []
    for index in range(1, len(time)):
        if supply[index - 1] < LOGIC_SUPPLY_V or supply[index] < LOGIC_SUPPLY_V:
            continue
        before = level[index - 1] - share * supply[index - 1]
        after = level[index] - share * supply[index]
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return crossings


def last_crossing(time, level, supply, share, rising, what):
    crossings = logic_crossings(time, level, supply, share, rising)
    if not crossings:
        raise MeasureError(f"{what} never {'rises' if rising else 'falls'} through {share:.0%} of the supply")
    return crossings[-1]


def track_time(time, vref, tap, release):
    # Time from the release until VREF stays within TRACK_BAND of the tap's final value
    final = tail_mean(time, tap, VREF_TAIL)
    band = TRACK_BAND * final
    outside = [index for index, value in enumerate(vref) if time[index] >= release and abs(value - final) > band]
    if not outside:
        raise MeasureError(f"vref is within {TRACK_BAND:.1%} of the tap's final value from the release on, "
                           "so the release came late or the trace is short")
    last = outside[-1]
    if last + 1 == len(time):
        raise MeasureError(f"vref is not within {TRACK_BAND:.1%} of the tap's final value at the end of the run")
    edge = final + band if vref[last] > final else final - band
    share = (edge - vref[last]) / (vref[last + 1] - vref[last])
    return time[last] + share * (time[last + 1] - time[last]) - release


def bypass_opening(time, vref, tap, bypass, ready, supply, release):
    # BYPASS's last fall opens the switch, and READY must rise after it
    closing = last_crossing(time, bypass, supply, LOGIC_HIGH, False, "bypass")
    opened = last_crossing(time, bypass, supply, LOGIC_MIDDLE, False, "bypass")
    closed = last_crossing(time, bypass, supply, LOGIC_LOW, False, "bypass")
    if not release < closing <= opened <= closed:
        raise MeasureError(f"bypass falls from {closing * 1e6:.4g} to {closed * 1e6:.4g} us, "
                           f"which is not one edge after the release at {release * 1e6:.4g} us")
    if not (time[0] <= closing - OPEN_GUARD_S and closed + OPEN_GUARD_S <= time[-1]):
        raise MeasureError(f"the switch opened at {opened * 1e6:.4g} us, too near an end of the run")
    before = interpolate(time, vref, closing - OPEN_GUARD_S)
    after = interpolate(time, vref, closed + OPEN_GUARD_S)
    offset = before - interpolate(time, tap, closing - OPEN_GUARD_S)
    raised = last_crossing(time, ready, supply, LOGIC_MIDDLE, True, "ready")
    ready_while_closed(time, bypass, ready, supply)
    return {"open": opened, "offset": offset, "step": after - before, "ready": raised}


def ready_while_closed(time, bypass, ready, supply):
    # Both edges can fall inside one time step, so judge the samples and not the interpolated crossings
    for moment, switch, flag, rail in zip(time, bypass, ready, supply):
        if rail >= LOGIC_SUPPLY_V and switch > LOGIC_MIDDLE * rail and flag > LOGIC_MIDDLE * rail:
            raise MeasureError(f"ready and bypass are both above half the supply at {moment * 1e6:.4g} us, "
                               "so READY rose before the switch opened")


def parabola_peak(xs, ys, index):
    # vertex of the parabola through a sample and its two neighbours
    (x0, x1, x2), (y0, y1, y2) = xs[index - 1:index + 2], ys[index - 1:index + 2]
    slope = (y1 - y0) / (x1 - x0)
    curvature = ((y2 - y1) / (x2 - x1) - slope) / (x2 - x0)
    if curvature == 0:
        return y1
    vertex = (x0 + x1) / 2 - slope / (2 * curvature)
    return y0 + slope * (vertex - x0) + curvature * (vertex - x0) * (vertex - x1)


def box_tc(temp, vref):
    temp, vref = sort_by(temp, vref)
    if temp[0] > TC_LOW_C + TC_COVER_C or temp[-1] < TC_HIGH_C - TC_COVER_C:
        raise MeasureError(f"temperature sweep {temp[0]:g} to {temp[-1]:g} C does not cover {TC_LOW_C:g} to {TC_HIGH_C:g} C")
    values = span_values(temp, vref, TC_LOW_C, TC_HIGH_C)

    # refine each inner peak or dip, because the sweep is coarse
    for index in range(1, len(temp) - 1):
        neighbours = (vref[index - 1], vref[index + 1])
        peak = vref[index] >= max(neighbours) or vref[index] <= min(neighbours)
        if peak and TC_LOW_C <= temp[index - 1] and temp[index + 1] <= TC_HIGH_C:
            values.append(parabola_peak(temp, vref, index))
    vref_27 = interpolate(temp, vref, TC_REFERENCE_C)
    if not vref_27 > 0:
        raise MeasureError(f"vref at {TC_REFERENCE_C:g} C is {vref_27:g} V")
    return (max(values) - min(values)) / (vref_27 * TC_SPAN_K) * 1e6, vref_27


# Least-squares straight line over the sweep: its slope and the largest distance from it
def line_fit(temp, vref):
    temp, vref = sort_by(temp, vref)
    if temp[0] > TC_LOW_C + TC_COVER_C or temp[-1] < TC_HIGH_C - TC_COVER_C:
        raise MeasureError(f"temperature sweep {temp[0]:g} to {temp[-1]:g} C does not cover {TC_LOW_C:g} to {TC_HIGH_C:g} C")
    points = [(t, v) for t, v in zip(temp, vref) if TC_LOW_C - TC_COVER_C <= t <= TC_HIGH_C + TC_COVER_C]
    if len(points) < 3:
        raise MeasureError(f"{len(points)} temperatures inside {TC_LOW_C:g} to {TC_HIGH_C:g} C, too few for a bow")
    mean_t = sum(t for t, _ in points) / len(points)
    mean_v = sum(v for _, v in points) / len(points)
    slope = sum((t - mean_t) * (v - mean_v) for t, v in points) / sum((t - mean_t) ** 2 for t, _ in points)
    bow = max(abs(v - mean_v - slope * (t - mean_t)) for t, v in points)
    return slope, bow


def line_change(supply, vref, tail_vsd):
    supply, vref, tail_vsd = sort_by(supply, vref, tail_vsd)
    if supply[0] > LINE_LOW_V + LINE_COVER_V or supply[-1] < LINE_HIGH_V - LINE_COVER_V:
        raise MeasureError(f"supply sweep {supply[0]:g} to {supply[-1]:g} V does not cover {LINE_LOW_V:g} to {LINE_HIGH_V:g} V")
    values = span_values(supply, vref, LINE_LOW_V, LINE_HIGH_V)
    headroom = span_values(supply, tail_vsd, LINE_LOW_V, LINE_HIGH_V)
    return max(values) - min(values), min(headroom)


def psrr(freq, h_mag, at=PSRR_HZ):
    gain_db = [20 * level for level in log_levels(h_mag, "h_mag")]
    return -at_log_frequency(freq, gain_db, at)


def tracking_error(freq, vg_mag, at=PSRR_HZ):
    return abs(1 - at_log_frequency(freq, vg_mag, at))


def power_law_area(low, density_low, high, density_high):
    # Integrate S = S_low (f / f_low)^a in closed form. The expm1 form keeps slopes near 1/f (a = -1) accurate.
    span = math.log(high / low)
    growth = math.log(density_high * high / (density_low * low))
    if growth == 0:
        return density_low * low * span
    return density_low * low * span * math.expm1(growth) / growth


def integrated_noise(freq, onoise, low=NOISE_LOW_HZ, high=NOISE_HIGH_HZ):
    check_frequency(freq)
    covered_log(freq, low)
    covered_log(freq, high)

    # clip the band ends on the power law
    low, high = max(low, freq[0]), min(high, freq[-1])
    points = [(low, spot_noise(freq, onoise, low))]
    points += [(f, density) for f, density in zip(freq, onoise) if low < f < high]
    points.append((high, spot_noise(freq, onoise, high)))

    # sum the intervals
    total = 0.0
    for (f_low, n_low), (f_high, n_high) in zip(points, points[1:]):
        total += power_law_area(f_low, n_low * n_low, f_high, n_high * n_high)
    return math.sqrt(total)


def spot_noise(freq, onoise, at=SPOT_NOISE_HZ):
    return 10 ** at_log_frequency(freq, log_levels(onoise, "onoise"), at)


# Noise split by block

# Read ngspice's wrdata of every vector in the noise plot, where the scale comes twice
def read_spectra(path):
    name = os.path.basename(path)
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{name} is missing from {os.path.dirname(path) or '.'}") from None
    except (OSError, UnicodeError) as exc:
        raise MeasureError(f"{name} cannot be read ({exc})") from None
    if not header or header[0] != "frequency":
        raise MeasureError(f"{name} does not begin with the frequency column")
    if not rows:
        raise MeasureError(f"{name} has a header and no rows")

    columns = {}
    for index, vector in enumerate(header):
        values = []
        for number, fields in enumerate(rows, 2):
            if len(fields) != len(header):
                raise MeasureError(f"{name} line {number} has {len(fields)} fields for {len(header)} names")
            field = fields[index]
            if field.lower().lstrip("+-") in NOT_FINITE or not NUMBER.fullmatch(field):
                raise MeasureError(f"{name} line {number} gives {vector} = {field}")
            values.append(float(field))
        if vector in columns and columns[vector] != values:
            raise MeasureError(f"{name} names {vector} twice with different values")
        columns[vector] = values
    check_frequency(columns["frequency"])
    return columns


# Keep each noise generator once: a device's parts, or the device itself where it has none
def noise_generators(names):
    names = [name for name in names if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    present = set(names)
    parts = {}
    for name in names:
        for suffix in NOISE_PARTS:
            if name.endswith(suffix) and name[:-len(suffix)] in present:
                parts[name] = name[:-len(suffix)]
                break
    totals = set(parts.values())
    return [name for name in names if name in parts or name not in totals]


def noise_block(name):
    words = name.replace("_", ".").split(".")
    kind = words[1] if len(words) > 1 else ""
    resistor = kind in ("r", "rbody")
    owner = next((BLOCK_INSTANCES[word] for word in words if word in BLOCK_INSTANCES), None)
    if owner == "amplifier":
        return "amplifier_resistors" if resistor else "amplifier_devices"
    if owner == "core":
        return "pnp" if kind == "q" else "core_resistors"
    return owner or "rest"


# Sum the generators' power by block, and check that the blocks add up to ngspice's total
def noise_split(columns, total_name="onoise_spectrum"):
    if total_name not in columns:
        raise MeasureError(f"the spectra have no {total_name}")
    freq = columns["frequency"]
    generators = noise_generators(columns)
    if not generators:
        raise MeasureError("the spectra hold no noise generator")
    power = {block: [0.0] * len(freq) for block in NOISE_BLOCKS}
    flicker = {block: [0.0] * len(freq) for block in NOISE_BLOCKS}
    for name in generators:
        block = noise_block(name)
        for index, density in enumerate(columns[name]):
            power[block][index] += density * density
            if name.endswith(FLICKER_PARTS):
                flicker[block][index] += density * density

    # closure at every frequency
    total = columns[total_name]
    worst = 0.0
    for index, density in enumerate(total):
        summed = math.sqrt(sum(power[block][index] for block in NOISE_BLOCKS))
        if not density > 0:
            raise MeasureError(f"{total_name} is {density:g} at {freq[index]:g} Hz")
        worst = max(worst, abs(summed / density - 1))
    if worst > SPLIT_CLOSURE:
        raise MeasureError(f"the blocks' root sum square is {100 * worst:.3g}% off {total_name}, more than {100 * SPLIT_CLOSURE:g}%")
    density = {block: [math.sqrt(value) for value in power[block]] for block in NOISE_BLOCKS}
    return freq, density, flicker, worst


# Spot density, flicker share and band noise of each block
def split_figures(freq, density, flicker, at=SPOT_NOISE_HZ):
    figures = []
    index = min(range(len(freq)), key=lambda i: abs(math.log(freq[i] / at)))
    if abs(math.log10(freq[index] / at)) > FREQUENCY_SLACK_DECADES:
        raise MeasureError(f"the noise sweep has no point at {at:g} Hz")
    for block in NOISE_BLOCKS:
        spot = density[block][index]
        share = flicker[block][index] / (spot * spot) if spot > 0 else 0.0
        band = integrated_noise(freq, density[block]) if min(density[block]) > 0 else 0.0
        figures.append((block, spot, share, band))
    return figures


def return_ratio(voltage_run, current_run):
    # Middlebrook's combination of the two injections at one cut, which keeps both sides loaded
    # and holds where the cut also carries signal backwards
    freq = voltage_run["frequency"]
    if current_run["frequency"] != freq:
        raise MeasureError("the voltage and current injections were not run on the same frequencies")
    check_frequency(freq)
    t_re, t_im = [], []
    for index, f in enumerate(freq):
        vx = complex(voltage_run["vx_re"][index], voltage_run["vx_im"][index])
        vy = complex(voltage_run["vy_re"][index], voltage_run["vy_im"][index])
        driven = complex(current_run["id_re"][index], current_run["id_im"][index])
        loaded = complex(current_run["il_re"][index], current_run["il_im"][index])
        if vx == 0:
            raise MeasureError(f"the voltage injection at {f:g} Hz left no signal on the load side of the cut")
        if loaded == 0:
            raise MeasureError(f"the current injection at {f:g} Hz drove no current into the load side of the cut")
        voltage_ratio = -vy / vx
        current_ratio = -driven / loaded
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise MeasureError(f"Tv + Ti + 2 is zero at {f:g} Hz")
        ratio = (voltage_ratio * current_ratio - 1) / denominator
        t_re.append(ratio.real)
        t_im.append(ratio.imag)
    return t_re, t_im


def phase_margin(freq, t_re, t_im):
    check_frequency(freq)
    if not t_re[0] > 0:
        raise MeasureError(f"T at {freq[0]:g} Hz has real part {t_re[0]:g}, so the loop sign is wrong")
    magnitude = [math.hypot(re, im) for re, im in zip(t_re, t_im)]
    if magnitude[0] < 1:
        raise MeasureError(f"|T| at {freq[0]:g} Hz is {magnitude[0]:.4g}, below 1, so there is no crossover")

    # unwrap the phase from its low-frequency value
    phase = [math.atan2(t_im[0], t_re[0])]
    for index in range(1, len(freq)):
        step = math.atan2(t_im[index], t_re[index]) - math.atan2(t_im[index - 1], t_re[index - 1])
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phase.append(phase[-1] + step)

    # locate the crossover
    crossing = falling_through(freq, log_levels(magnitude, "|T|"), 0.0)
    if crossing is None:
        raise MeasureError(f"|T| never falls through 1 up to {freq[-1]:g} Hz")
    index, share, position = crossing
    phase_cross = phase[index] + share * (phase[index + 1] - phase[index])
    return 180 + math.degrees(phase_cross), 20 * math.log10(magnitude[0]), 10 ** position


def filter_tau(freq, h_mag):
    check_frequency(freq)
    levels = log_levels(h_mag, "h_mag")
    crossing = falling_through(freq, levels, levels[0] - 0.5 * math.log10(2))
    if crossing is None:
        raise MeasureError(f"h_mag never falls 3 dB below its {freq[0]:g} Hz value up to {freq[-1]:g} Hz")
    return 1 / (2 * math.pi * 10 ** crossing[2])


def ladder(code, vtap):
    rounded = [round(value) for value in code]
    if any(abs(value - whole) > 1e-6 for value, whole in zip(code, rounded)):
        raise MeasureError("code holds a value that is not a whole number")
    if sorted(rounded) != list(range(LADDER_CODES)):
        raise MeasureError(f"codes {sorted(rounded)} are not exactly 0 to {LADDER_CODES - 1}")
    taps = dict(zip(rounded, vtap))
    middle = taps[LADDER_MID_CODE]
    if not middle > 0:
        raise MeasureError(f"vtap at code {LADDER_MID_CODE} is {middle:g} V")
    steps = [100 * (taps[code + 1] - taps[code]) / middle for code in range(LADDER_CODES - 1)]
    down = 100 * (middle - taps[0]) / middle
    up = 100 * (taps[LADDER_CODES - 1] - middle) / middle
    return down, up, max(steps), min(steps)


def best_code(code, vtap, target=VREF_NOMINAL_V):
    ladder(code, vtap)
    errors = {round(value): abs(tap - target) for value, tap in zip(code, vtap)}
    best = min(errors, key=lambda key: (errors[key], key))
    return best, errors[best]


# Benches

def settled(folder):
    table = read_data(os.path.join(folder, "settle.data"), ["time", "vref", "idd"])
    vref, idd = guard(table, "settle.data")
    return table, vref, idd


def operating_point(folder):
    table = read_data(os.path.join(folder, "op.data"), ["vref", "idd", "bypass", "ready", "supply"])
    guard(table, "op.data", transient=False)
    released_logic(table, "op.data")


def released_logic(table, source):
    # The small-signal runs need the bypass open and READY high, as at the end of the start-up
    bypass, ready, supply = table["bypass"][0], table["ready"][0], table["supply"][0]
    faults = []
    if not supply > LOGIC_SUPPLY_V:
        faults.append(f"supply {supply:.4g} V gives the logic no level")
    else:
        if not bypass < LOGIC_LOW * supply:
            faults.append(f"bypass {bypass:.4g} V is not below {LOGIC_LOW:.0%} of the supply")
        if not ready > LOGIC_HIGH * supply:
            faults.append(f"ready {ready:.4g} V is not above {LOGIC_HIGH:.0%} of the supply")
    if faults:
        raise MeasureError(f"{source}: {' and '.join(faults)}, so the switch is not in its released state")


def bench_vref(folder):
    _, vref, _ = settled(folder)
    return [("vref_v", vref)]


def bench_iq(folder):
    _, _, idd = settled(folder)
    return [("idd_ua", idd * 1e6)]


def bench_startup(folder):
    settle, vref, _ = settled(folder)
    startup = read_data(os.path.join(folder, "startup.data"), ["time", "isu", "hold", "supply"])
    settling = settle_time(settle["time"], settle["vref"])
    release = tail_mean(startup["time"], startup["isu"], IDD_TAIL)
    edges = logic_edges(startup["time"], startup["hold"], startup["supply"])
    peak = max(settle["idd"])
    figures = [("t_settle_us", settling * 1e6), ("isu_release_na", abs(release) * 1e9), ("vref_final_v", vref),
               ("hold_edges", edges), ("idd_peak_ua", peak * 1e6)]

    # bypass switch, from the release on
    switch = read_data(os.path.join(folder, "bypass.data"), ["time", "vref", "tap", "bypass", "ready", "supply"])
    freed = last_crossing(startup["time"], startup["hold"], startup["supply"], LOGIC_MIDDLE, False, "hold")
    opening = bypass_opening(switch["time"], switch["vref"], switch["tap"], switch["bypass"], switch["ready"],
                             switch["supply"], freed)
    tracking = track_time(switch["time"], switch["vref"], switch["tap"], freed)
    timer = opening["open"] - freed
    figures += [("t_release_us", freed * 1e6), ("t_track_us", tracking * 1e6), ("timer_us", timer * 1e6),
                ("timer_cover", timer / tracking), ("open_offset_uv", opening["offset"] * 1e6),
                ("open_step_uv", abs(opening["step"]) * 1e6), ("t_ready_us", opening["ready"] * 1e6),
                ("bypass_edges", logic_edges(switch["time"], switch["bypass"], switch["supply"])),
                ("ready_edges", logic_edges(switch["time"], switch["ready"], switch["supply"]))]
    return figures


def bench_tc(folder):
    settled(folder)
    ends = read_data(os.path.join(folder, "tap.data"), ["vref", "tap"])
    sweep = read_data(os.path.join(folder, "tc.data"), ["temp", "tap", "idd", "drift"])
    if len(ends["vref"]) != 1:
        raise MeasureError(f"tap.data holds {len(ends['vref'])} rows instead of one")

    # every temperature has its own transient, so guard each one and check that its tap has settled
    for temp, tap, idd, drift in zip(sweep["temp"], sweep["tap"], sweep["idd"], sweep["drift"]):
        guard({"vref": [tap], "idd": [idd]}, f"tc.data at {temp:g} C", transient=False)
        if not abs(drift) <= TAP_DRIFT_LIMIT_V:
            raise MeasureError(f"tc.data at {temp:g} C: the tap still moves {drift * 1e6:.3g} uV "
                               f"over its last 30 us, above {TAP_DRIFT_LIMIT_V * 1e6:g} uV")
    tc_ppm, vref_27 = box_tc(sweep["temp"], sweep["tap"])
    slope, bow = line_fit(sweep["temp"], sweep["tap"])
    offset = abs(ends["vref"][0] - ends["tap"][0])
    drift = max(abs(value) for value in sweep["drift"])
    hot = hot_offset(read_data(os.path.join(folder, "hot.data"), ["temp", "vref", "tap"]))
    return [("tc_ppm", tc_ppm), ("vref_27_v", vref_27), ("tap_offset_uv", offset * 1e6),
            ("tap_drift_uv", drift * 1e6), ("bow_mv", bow * 1e3), ("slope_ppm", slope / vref_27 * 1e6),
            ("hot_offset_uv", hot * 1e6)]


def hot_offset(table):
    # VREF minus the tap at the hot end, where the open switch leaks most
    if len(table["temp"]) != 1:
        raise MeasureError(f"hot.data holds {len(table['temp'])} rows instead of one")
    if not abs(table["temp"][0] - TC_HIGH_C) <= TC_COVER_C:
        raise MeasureError(f"hot.data was read at {table['temp'][0]:g} C, not {TC_HIGH_C:g} C")
    vref, tap = table["vref"][0], table["tap"][0]
    if not abs(vref - VREF_NOMINAL_V) <= VREF_WINDOW_V:
        raise MeasureError(f"hot.data gives vref {vref:.4g} V, not within {VREF_WINDOW_V:g} V of {VREF_NOMINAL_V:g} V")
    return abs(vref - tap)


def bench_line(folder):
    settled(folder)
    sweep = read_data(os.path.join(folder, "line.data"), ["supply", "vref", "tail_vsd"])
    change, headroom = line_change(sweep["supply"], sweep["vref"], sweep["tail_vsd"])
    return [("dvref_mv", change * 1e3), ("tail_vsd_min_v", headroom)]


def bench_psrr(folder):
    settled(folder)
    operating_point(folder)
    sweep = read_data(os.path.join(folder, "psrr.data"), ["frequency", "h_mag", "vg_mag"])
    rejection = psrr(sweep["frequency"], sweep["h_mag"])
    tracking = tracking_error(sweep["frequency"], sweep["vg_mag"])
    return [("psrr_10k_db", rejection), ("vg_track_10k_pct", 100 * tracking)]


def bench_noise(folder):
    settled(folder)
    operating_point(folder)
    sweep = read_data(os.path.join(folder, "noise.data"), ["frequency", "onoise"])
    total = integrated_noise(sweep["frequency"], sweep["onoise"])
    spot = spot_noise(sweep["frequency"], sweep["onoise"])
    return [("vn_uvrms", total * 1e6), ("en_1k_nv", spot * 1e9)]


def bench_loop(folder):
    settled(folder)
    operating_point(folder)
    voltage_run = read_data(os.path.join(folder, "inject_v.data"), ["frequency", "vx_re", "vx_im", "vy_re", "vy_im"])
    current_run = read_data(os.path.join(folder, "inject_i.data"), ["frequency", "id_re", "id_im", "il_re", "il_im"])
    t_re, t_im = return_ratio(voltage_run, current_run)
    margin, gain_db, crossover = phase_margin(voltage_run["frequency"], t_re, t_im)
    return [("pm_deg", margin), ("loop_gain_db", gain_db), ("f_cross_hz", crossover)]


def bench_filter(folder):
    settled(folder)
    operating_point(folder)
    sweep = read_data(os.path.join(folder, "filter.data"), ["frequency", "h_mag"])
    return [("tau_us", filter_tau(sweep["frequency"], sweep["h_mag"]) * 1e6)]


def bench_ladder(folder):
    settled(folder)
    sweep = read_data(os.path.join(folder, "ladder.data"), ["code", "vtap"])
    down, up, step_max, step_min = ladder(sweep["code"], sweep["vtap"])
    code, error = best_code(sweep["code"], sweep["vtap"])
    return [("down_pct", down), ("up_pct", up), ("step_max_pct", step_max), ("step_min_pct", step_min),
            ("best_code", code), ("best_err_mv", error * 1e3)]


def window_mean(time, values, begin, end):
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"the window {begin * 1e6:.4g} to {end * 1e6:.4g} us lies outside the run")
    points = [(begin, interpolate(time, values, begin))]
    points += [(moment, value) for moment, value in zip(time, values) if begin < moment < end]
    points.append((end, interpolate(time, values, end)))
    area = sum(0.5 * (left[1] + right[1]) * (right[0] - left[0]) for left, right in zip(points, points[1:]))
    return area / (end - begin)


def bench_timer(folder):
    table = read_data(os.path.join(folder, "timer.data"), ["time", "idd", "hold", "bypass", "ready", "supply"])
    time, supply = table["time"], table["supply"]
    freed = last_crossing(time, table["hold"], supply, LOGIC_MIDDLE, False, "hold")
    opened = last_crossing(time, table["bypass"], supply, LOGIC_MIDDLE, False, "bypass")
    if not freed < opened:
        raise MeasureError(f"bypass falls at {opened * 1e6:.4g} us, before hold falls at {freed * 1e6:.4g} us")
    ready_while_closed(time, table["bypass"], table["ready"], supply)
    if not opened < tail_start(time, IDD_TAIL):
        raise MeasureError(f"the switch opens at {opened * 1e6:.4g} us, inside the window of the static current")
    running = window_mean(time, table["idd"], freed, opened)
    static = tail_mean(time, table["idd"], IDD_TAIL)
    return [("timer_us", (opened - freed) * 1e6), ("idd_running_na", running * 1e9),
            ("idd_static_na", abs(static) * 1e9), ("bypass_edges", logic_edges(time, table["bypass"], supply)),
            ("ready_edges", logic_edges(time, table["ready"], supply))]


def bench_leak(folder):
    table = read_data(os.path.join(folder, "leak.data"), ["leak", "rf", "gds"])
    if len(table["leak"]) != 1:
        raise MeasureError(f"leak.data holds {len(table['leak'])} rows instead of one operating point")
    leak, resistance, conductance = table["leak"][0], table["rf"][0], table["gds"][0]
    if not resistance > 0:
        raise MeasureError(f"rf came out as {resistance:g} Ohm")
    if not conductance >= 0:
        raise MeasureError(f"gds of the open switch came out as {conductance:g} S")
    return [("leak_pa", abs(leak) * 1e12), ("rf_open_mohm", resistance * 1e-6),
            ("rf_lowered_pct", 100 * resistance * conductance)]


BENCHES = {
    "vref": bench_vref,
    "iq": bench_iq,
    "startup": bench_startup,
    "tc": bench_tc,
    "line": bench_line,
    "psrr": bench_psrr,
    "noise": bench_noise,
    "loop": bench_loop,
    "filter": bench_filter,
    "ladder": bench_ladder,
    "leak": bench_leak,
    "timer": bench_timer,
}


# Command line

def parse_arguments(arguments):
    folder = os.environ.get("SIGNOFF_DIR") or "."
    names = []
    position = 0
    while position < len(arguments):
        argument = arguments[position]
        if argument == "--dir":
            if position + 1 == len(arguments):
                raise MeasureError("--dir needs a folder")
            folder = arguments[position + 1]
            position += 2
            continue
        if argument.startswith("--dir="):
            folder = argument[len("--dir="):]
        elif argument.startswith("-"):
            raise MeasureError(f"unknown option {argument}")
        else:
            names.append(argument)
        position += 1

    if len(names) != 1:
        raise MeasureError(f"usage: iqmeasure.py BENCH [--dir DIR], with BENCH one of {', '.join(BENCHES)}")
    if names[0] not in BENCHES:
        raise MeasureError(f"unknown bench {names[0]}, expected one of {', '.join(BENCHES)}")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return names[0], folder


def measure(bench, folder):
    try:
        figures = BENCHES[bench](folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as exc:
        raise MeasureError(f"{bench}: {exc}") from None
    return figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        bench, folder = parse_arguments(arguments)
        figures = measure(bench, folder)
    except MeasureError as exc:
        reason = str(exc)
    # Report a crash as an error line as well, because the sign-off tool reads only the printed lines.
    except Exception as exc:
        reason = f"measurement crashed ({type(exc).__name__}: {exc})"
    else:
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        return 0
    print("error: " + " ".join(reason.split()))
    return 1


if __name__ == "__main__":
    sys.exit(main())
