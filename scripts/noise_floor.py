#!/usr/bin/env python3
# Noise floor of the core, the trim tap and Rf

import argparse
import math
import sys

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
UNITS = 15
AT_HZ = 1e3
ROW_NV = 300.0
RATIO = 16

# Operating points of the noise bench on the schematic at mid code, taps at 13/15 and a PNP ratio
# of 16: branch current, V1, the PNP emitter current, R1, the trim tap's share R3, and Rf and Cf
# from the filter bench's tau
POINTS = {
    "tt": dict(temp=27.0, branch=5.131e-6, v1=0.7421, emitter=1.970e-6, r1=38.26e3, r3=116.9e3,
               rf=0.989e6, cf=61.7e-12),
    "slow_cold": dict(temp=-40.0, branch=3.752e-6, v1=0.8446, emitter=1.116e-6, r1=52.16e3, r3=159.6e3,
                      rf=1.351e6, cf=68.7e-12),
    "fast_hot": dict(temp=105.0, branch=7.226e-6, v1=0.6179, emitter=3.523e-6, r1=27.21e3, r3=83.07e3,
                     rf=0.703e6, cf=54.8e-12),
}


def solve(matrix, vector):
    # Gaussian elimination with partial pivoting
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


class Core:
    """Small-signal core with the loop held ideal: S1 = S2, one current dI into V1, V2 and R3."""

    def __init__(self, point, scale=1.0, tap=13, ratio=RATIO):
        self.thermal = BOLTZMANN * (point["temp"] + KELVIN)
        self.vt = self.thermal / CHARGE
        self.branch = point["branch"] * scale
        self.emitter = point["emitter"] * scale
        r2 = point["v1"] / (point["branch"] - point["emitter"]) / scale
        self.unit = r2 / UNITS
        # R1 follows delta-VEB at the same emitter current
        self.r1 = point["r1"] / scale * math.log(ratio) / math.log(RATIO)
        self.r3 = point["r3"] / scale
        self.rf, self.cf = point["rf"], point["cf"]
        self.tap_index = UNITS - tap

        # nodes: string A 0..14 (0 is V1), string B 15..29 (15 is V2), R1 middle, E2, then dI
        self.count = 2 * UNITS + 2
        self.middle, self.e2, self.current = 2 * UNITS, 2 * UNITS + 1, 2 * UNITS + 2
        self.elements = []
        for offset in (0, UNITS):
            for unit in range(UNITS):
                top = offset + unit
                bottom = offset + unit + 1 if unit < UNITS - 1 else None
                self.elements.append(("R2 unit", top, bottom, self.unit))
        self.elements.append(("R1", UNITS, self.middle, self.r1 / 2))
        self.elements.append(("R1", self.middle, self.e2, self.r1 / 2))

    def system(self):
        size = self.count + 1
        matrix = [[0.0] * size for _ in range(size)]

        def conduct(a, b, g):
            for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if x is not None and y is not None:
                    matrix[x][y] += sign * g

        for _, a, b, r in self.elements:
            conduct(a, b, 1 / r)
        conduct(0, None, self.emitter / self.vt)
        conduct(self.e2, None, self.emitter / self.vt)

        # dI flows into V1 and V2, and the taps are held equal
        matrix[0][self.current] -= 1
        matrix[UNITS][self.current] -= 1
        matrix[self.current][self.tap_index] = 1
        matrix[self.current][UNITS + self.tap_index] = -1
        return matrix

    def gain(self, injection):
        # dI per unit current injected as given by {node: amps}
        matrix = self.system()
        vector = [0.0] * (self.count + 1)
        for node, amps in injection.items():
            if node is not None:
                vector[node] += amps
        return solve(matrix, vector)[self.current]

    def densities(self, hertz=AT_HZ):
        filter_gain = 1 / abs(1 + 2j * math.pi * hertz * self.rf * self.cf)
        parts = {"R2 and R2'": 0.0, "R1": 0.0, "PNPs": 0.0}

        # resistor units as Norton sources across each unit
        for name, a, b, r in self.elements:
            amps = math.sqrt(4 * self.thermal / r)
            current = self.gain({a: amps, b: -amps})
            key = "R1" if name == "R1" else "R2 and R2'"
            parts[key] += (current * self.r3 * filter_gain) ** 2

        # shot noise of the emitter currents
        for node in (0, self.e2):
            amps = math.sqrt(2 * CHARGE * self.emitter)
            parts["PNPs"] += (self.gain({node: amps}) * self.r3 * filter_gain) ** 2

        parts["R3 tap share"] = 4 * self.thermal * self.r3 * filter_gain ** 2
        parts["Rf"] = 4 * self.thermal * self.rf * filter_gain ** 2
        return {name: math.sqrt(power) for name, power in parts.items()}


def total(parts):
    return math.sqrt(sum(value * value for value in parts.values()))


def main():
    parser = argparse.ArgumentParser(description="Noise floor of the core, R3 and Rf at 1 kHz from the small-signal equations.")
    parser.add_argument("--scales", default="1,1.5,2,3,4", help="core current scales to tabulate")
    arguments = parser.parse_args()
    scales = [float(value) for value in arguments.scales.split(",")]

    # split at today's current and area ratio
    for corner, point in POINTS.items():
        parts = Core(point).densities()
        print(f"{corner}: " + ", ".join(f"{name} {value * 1e9:.1f}" for name, value in parts.items())
              + f", floor {total(parts) * 1e9:.1f} nV/rtHz at 1 kHz")

    # floor against the core current and the tap
    print("ratio  tap   scale  " + "  ".join(f"{corner:>10}" for corner in POINTS))
    for ratio in (8, 16):
        for tap in (11, 13, 15):
            for scale in scales:
                floors = [total(Core(point, scale, tap, ratio).densities()) * 1e9 for point in POINTS.values()]
                print(f"{ratio:>5}  {tap:>2}/15 {scale:5.2f}  " + "  ".join(f"{value:10.1f}" for value in floors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
