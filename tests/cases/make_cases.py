"""Measurement test cases writer"""

# This script wrote every .data file in this folder. Run it from anywhere to write them again.

import math
from pathlib import Path

FOLDER = Path(__file__).resolve().parent


def write(name, header, rows):
    # match the wrdata layout, left-aligned names and signed e-notation
    lines = [" " + " ".join(f"{vector:<15}" for vector in header)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in rows]
    (FOLDER / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name} ({len(rows)} rows)")


def decade_grid(first, last, per_decade):
    count = round(math.log10(last / first) * per_decade)
    return [first * 10 ** (step / per_decade) for step in range(count + 1)]


def transient_grid():
    return [step * 4e-6 for step in range(50)] + [200e-6 + step * 20e-6 for step in range(16)]


# settle traces
def settle_rows(final, tau, idd):
    return [(t, final * (1 - math.exp(-t / tau)), idd * (1 - math.exp(-t / 5e-6))) for t in transient_grid()]


write("settle_good.data", ["time", "vref", "idd"], settle_rows(0.600, 20e-6, 25e-6))
write("settle_0v2.data", ["time", "vref", "idd"], settle_rows(0.200, 20e-6, 25e-6))
write("settle_flat0.data", ["time", "vref", "idd"], [(t, 0.0, 0.0) for t in transient_grid()])
write("settle_dead.data", ["time", "vref", "idd"], settle_rows(2e-3, 20e-6, 2e-9))

# garble one row of the good trace
rows = settle_rows(0.600, 20e-6, 25e-6)
write("garbled.data", ["time", "vref", "idd"], rows)
text = (FOLDER / "garbled.data").read_text().splitlines()
text[30] = " 1.16000000e-04  5.9x71235e-01  2.49999999e-05 "
(FOLDER / "garbled.data").write_text("\n".join(text) + "\n")

# start-up current and HOLD, high from 8 us to 100 us on a 10 us supply ramp
def supply_at(t):
    return 1.8 * min(t / 10e-6, 1.0)


def startup_rows(high_spans):
    rows = []
    for t in transient_grid():
        supply = supply_at(t)
        high = any(start <= t < end for start, end in high_spans)
        rows.append((t, 2e-6 * math.exp(-t / 10e-6) + 3.5e-9, (0.95 if high else 0.02) * supply, supply))
    return rows


write("startup_good.data", ["time", "isu", "hold", "supply"], startup_rows([(8e-6, 100e-6)]))

# HOLD chattering, five pulses, so ten edges
spans = [(8e-6, 40e-6), (48e-6, 60e-6), (72e-6, 80e-6), (100e-6, 120e-6), (140e-6, 160e-6)]
write("startup_chatter.data", ["time", "isu", "hold", "supply"], startup_rows(spans))

# the same run without HOLD
write("startup_no_hold.data", ["time", "isu"], [(t, 2e-6 * math.exp(-t / 10e-6) + 3.5e-9) for t in transient_grid()])

# operating points, with the bypass open and READY high unless named otherwise
OP = ["v(vdd)", "vref", "idd", "bypass", "ready", "supply"]
write("op_good.data", OP, [(1.8, 0.6004, 25.3e-6, 1e-6, 1.8, 1.8)])
write("op_dead.data", OP, [(1.8, 1.2e-3, 3e-9, 1e-6, 1.8, 1.8)])
write("op_closed.data", OP, [(1.8, 0.6004, 25.3e-6, 1.8, 1e-6, 1.8)])

# box TC ramps, 30 ppm/K about 0.600 V at 27 C
temps = [-40.0 + 5 * step for step in range(30)]
write("tc_rising.data", ["temp", "vref", "idd"], [(t, 0.600 + 30e-6 * (t - 27), 25e-6) for t in temps])
write("tc_falling.data", ["temp", "vref", "idd"], [(t, 0.600 - 30e-6 * (t - 27), 25e-6) for t in temps])
write("tc_no_vref.data", ["temp", "v(vref)", "idd"], [(t, 0.600 + 30e-6 * (t - 27), 25e-6) for t in temps])
write("tc_dead_point.data", ["temp", "vref", "idd"],
      [(t, 0.600 + 30e-6 * (t - 27), 25e-6) if t != 60 else (t, -1.5e-4, 2e-6) for t in temps])

# tc bench sweeps read at the trim tap, with each point's last-window drift
write("tc_tap_falling.data", ["temp", "tap", "idd", "drift"], [(t, 0.600 - 30e-6 * (t - 27), 25e-6, 0.4e-6) for t in temps])
write("tc_tap_dead_point.data", ["temp", "tap", "idd", "drift"],
      [(t, 0.600 + 30e-6 * (t - 27), 25e-6, 0.0) if t != 60 else (t, -1.5e-4, 2e-6, 0.0) for t in temps])
write("tc_tap_drifting.data", ["temp", "tap", "idd", "drift"],
      [(t, 0.600 + 30e-6 * (t - 27), 25e-6, 12e-6 if t == -40 else 0.0) for t in temps])
write("tap_good.data", ["vref", "tap"], [(0.600002, 0.6)])

# VREF and the tap at the hot end, 12 uV apart, and the same read at 27 C
write("hot_good.data", ["temp", "vref", "tap"], [(105.0, 0.600012, 0.6)])
write("hot_at_27.data", ["temp", "vref", "tap"], [(27.0, 0.600012, 0.6)])

# a bow peaking at 5 C, sampled at the tc bench's seven temperatures
write("tc_coarse_bow.data", ["temp", "vref"],
      [(t, 0.600 - 0.2e-6 * (t - 5) ** 2) for t in (-40, -10, 10, 27, 55, 85, 105)])

# line sweep with its worst point at 1.8 V
supplies = [1.60 + 0.02 * step for step in range(21)]
write("line_mid.data", ["supply", "vref", "tail_vsd"],
      [(v, 0.600 + 0.5e-3 * (1 - ((v - 1.8) / 0.18) ** 2), v - 1.4) for v in supplies])

# supply rejection rising 20 dB per decade, 10 kHz between points
freqs = decade_grid(10 ** (1 + 1 / 6), 10 ** (6 + 1 / 6), 3)
write("psrr_rising.data", ["frequency", "h_mag", "vg_mag"],
      [(f, 1e-4 * f / 1e3, 0.98 + 0.01 * math.log10(f / 1e4)) for f in freqs])

# white 50 nV/rtHz with a 10 kHz flicker corner
freqs = decade_grid(100, 1e7, 10)
write("noise_flicker.data", ["frequency", "onoise"], [(f, 50e-9 * math.sqrt(1 + 1e4 / f)) for f in freqs])

# two-pole loop crossing over at 1 MHz
LOOP_GAIN = math.sqrt((1 + (1e6 / 100) ** 2) * (1 + (1e6 / 2e6) ** 2))


def two_pole(f):
    return LOOP_GAIN / ((1 + 1j * f / 100) * (1 + 1j * f / 2e6))


freqs = decade_grid(1, 1e8, 5)
write("loop_two_pole.data", ["frequency", "t_re", "t_im"], [(f, two_pole(f).real, two_pole(f).imag) for f in freqs])
write("loop_flipped.data", ["frequency", "t_re", "t_im"], [(f, -two_pole(f).real, -two_pole(f).imag) for f in freqs])


# the same loop seen through the two injections at a cut, a driver of 100 kOhm into 10 pF
def injections(f):
    output = 1e5
    load = 1 / (2j * math.pi * f * 10e-12)
    gain = two_pole(f) * (load + output) / load
    voltage_ratio = gain + output / load
    current_ratio = (gain + 1) * load / output
    vx = complex(0.2, -0.05)
    loaded = complex(0.01, 0.3)
    return vx, -voltage_ratio * vx, -current_ratio * loaded, loaded


rows = [(f, *injections(f)) for f in freqs]
write("loop_loaded_v.data", ["frequency", "vx_re", "vx_im", "vy_re", "vy_im"],
      [(f, vx.real, vx.imag, vy.real, vy.imag) for f, vx, vy, _, _ in rows])
write("loop_loaded_i.data", ["frequency", "id_re", "id_im", "il_re", "il_im"],
      [(f, driven.real, driven.imag, loaded.real, loaded.imag) for f, _, _, driven, loaded in rows])

# one-pole RC, tau 10 us, gain 0.8, with its corner on the grid
corner = 1 / (2 * math.pi * 10e-6)
freqs = sorted(decade_grid(10, 1e7, 10) + [corner])
write("filter_rc.data", ["frequency", "h_mag"], [(f, abs(0.8 / (1 + 1j * f / corner))) for f in freqs])

# trim ladder, 8% down and 7% up from code 8
steps = [1.1, 0.9, 1.0, 1.2, 0.8, 1.0, 1.05, 0.95, 1.0, 1.0, 1.1, 0.9, 1.0, 1.0, 1.0]
taps = [0.600]
for step in reversed(steps[:8]):
    taps.insert(0, taps[0] - 0.600 * step / 100)
for step in steps[8:]:
    taps.append(taps[-1] + 0.600 * step / 100)
write("ladder_sorted.data", ["code", "vtap"], [(code, taps[code]) for code in range(16)])
shuffled = [9, 3, 15, 0, 12, 7, 1, 8, 14, 5, 10, 2, 13, 6, 4, 11]
write("ladder_shuffled.data", ["code", "vtap"], [(code, taps[code]) for code in shuffled])


# Bypass switch traces on a 1 us grid from 0 to 500 us, for the release of startup_good.data.
# The tap rises from 20 us with a 25 us time constant, VREF sits 20 uV under it while the switch is
# closed and 30 uV over it from 301 us on, BYPASS falls from 300 to 301 us and READY rises from 301 to 302 us.
# Times are whole microseconds, compared as integers.
def tap_at(t):
    return 0.6 * (1 - math.exp(-(t - 20e-6) / 25e-6)) if t > 20e-6 else 0.0


def bypass_rows(falls, ready_from, offset_before=-20e-6, offset_after=30e-6, opened=301):
    rows = []
    for step in range(501):
        t = step * 1e-6
        supply = supply_at(t)
        closed = sum(1 for end in falls if step >= end) % 2 == 0
        bypass = supply if closed else 0.0
        ready = supply if step >= ready_from else 0.0
        vref = tap_at(t) + (offset_after if step >= opened else offset_before)
        rows.append((t, vref, tap_at(t), bypass, ready, supply))
    return rows


BYPASS = ["time", "vref", "tap", "bypass", "ready", "supply"]
write("bypass_good.data", BYPASS, bypass_rows([301], 302))

# the switch opens, closes again at 201 us and opens for good at 301 us, so four edges
write("bypass_twice.data", BYPASS, bypass_rows([151, 201, 301], 302))

# READY rises at 299 us while the switch is still closed
write("bypass_ready_early.data", BYPASS, bypass_rows([301], 299))

# the switch never opens
write("bypass_stuck.data", BYPASS, bypass_rows([], 600))

# VREF still 1 mV under the tap at the end of the run
rows = [(t, tap - 1e-3, tap, bypass, ready, supply) for t, _, tap, bypass, ready, supply in bypass_rows([301], 302)]
write("bypass_short.data", BYPASS, rows)


# iq_settle alone: HOLD falls from 20 to 21 us, BYPASS from 220 to 221 us, READY rises from 221 to 222 us,
# 0.3 uA while the timer runs and 20 pA from 251 us on
def timer_rows(bypass_fall, ready_rise):
    rows = []
    for step in range(801):
        t = step * 1e-6
        supply = supply_at(t)
        hold = supply if step <= 20 else 0.0
        bypass = supply if step <= bypass_fall else 0.0
        ready = supply if step >= ready_rise else 0.0
        idd = 0.3e-6 if step <= 250 else 20e-12
        rows.append((t, idd, hold, bypass, ready, supply))
    return rows


TIMER = ["time", "idd", "hold", "bypass", "ready", "supply"]
write("timer_good.data", TIMER, timer_rows(220, 222))
write("timer_ready_early.data", TIMER, timer_rows(220, 219))
write("timer_late.data", TIMER, timer_rows(760, 762))

# the open filter: 3.5 pA out of VREF, Rf 1.0 MOhm, the switch's channel 3e-17 S
write("leak_good.data", ["leak", "rf", "gds"], [(-3.5e-12, 1.0e6, 3e-17)])
write("leak_inward.data", ["leak", "rf", "gds"], [(3.5e-12, 1.0e6, 3e-17)])
write("leak_negative_rf.data", ["leak", "rf", "gds"], [(-3.5e-12, -1.0e6, 3e-17)])
