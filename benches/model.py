#!/usr/bin/env python3
# Model agreement bench

import os
import pathlib
import sys

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import blocks  # noqa: E402
import poly_body  # noqa: E402
import iq_vref_model  # noqa: E402
import iqmeasure  # noqa: E402

TEMPS = [-40, -10, 10, 27, 55, 85, 105]
VDDS = [1.62, 1.8, 1.98]
VDD = 1.8
MID_CODE = 8
COLD_C = -40
TC_DECK = ROOT / "benches" / "tc.sp"
NGSPICE_MINUTES = 20


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set, so this bench must be run by signoff")
    return pathlib.Path(value).resolve()


# Run the whole circuit through the tc bench and read the tap at each temperature
def circuit_tap(header, netlist, folder):
    print("model: running the whole circuit from -40 to 105 C", file=sys.stderr, flush=True)
    poly_body.run(TC_DECK, header, netlist, folder, "tc_run", minutes=NGSPICE_MINUTES)
    iqmeasure.bench_tc(str(folder))
    table = iqmeasure.read_data(str(folder / "tc.data"), ["temp", "tap"])
    taps = dict(zip(table["temp"], table["tap"]))
    missing = [temp for temp in TEMPS if temp not in taps]
    if missing:
        raise BenchError(f"tc.data has no tap at {', '.join(f'{temp:g} C' for temp in missing)}")
    return taps


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, netlist {netlist}", file=sys.stderr, flush=True)

        # Fit the model from the block runs
        print("model: block runs", file=sys.stderr, flush=True)
        params = blocks.write_parameters(header, netlist, folder / "blocks", TEMPS, VDDS, noise=True)
        print("model: model runs", file=sys.stderr, flush=True)
        model = iq_vref_model.run(params, folder / "model")
        cold = iq_vref_model.run(params, folder / "model_cold", ref_temp=COLD_C)

        # Compare with the transistors
        taps = circuit_tap(header, netlist, folder / "circuit")
        rows = [(temp, model["vref"][(temp, VDD, MID_CODE)], taps[temp]) for temp in TEMPS]
        tc_model, _ = iqmeasure.box_tc(TEMPS, [row[1] for row in rows])
        tc_circuit, _ = iqmeasure.box_tc(TEMPS, [row[2] for row in rows])
    except (BenchError, blocks.BlockError, poly_body.NetlistError, iq_vref_model.ModelError, iqmeasure.MeasureError,
            KeyError, OSError) as error:
        print(f"model: error: {error!r}", file=sys.stderr)
        return 1

    # Write the comparison for the datasheet
    with open(folder / "model.data", "w") as handle:
        handle.write("temp vref_model vref_circuit\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")

    errors = {temp: abs(vref_model - vref_circuit) * 1e3 for temp, vref_model, vref_circuit in rows}
    figures = [
        ("vref_err_mv", max(errors.values())),
        ("vref_err_27c_mv", errors[27]),
        ("vref_model_27c_v", model["vref"][(27, VDD, MID_CODE)]),
        ("tc_model_ppm", tc_model),
        ("tc_circuit_ppm", tc_circuit),
        ("tau_model_m40c_us", cold["tau"][MID_CODE] * 1e6),
        ("startup_model_m40c_us", cold["startup"] * 1e6),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
