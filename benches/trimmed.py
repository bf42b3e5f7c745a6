#!/usr/bin/env python3
# Trimmed error bench

import os
import pathlib
import sys

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))
import blocks  # noqa: E402
import iq_vref_model  # noqa: E402
import iqmeasure  # noqa: E402

TARGET_V = 0.600
TEMP = 27
VDD = 1.8
MID_CODE = 8
CODES = 16


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"{name} is not set, so this bench must be run by signoff")
    return pathlib.Path(value).resolve()


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        seed = os.environ.get("SIGNOFF_SEED", "0")
        print(f"trimmed: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}", file=sys.stderr, flush=True)

        # Fit the model from this sample's block runs
        params = blocks.write_parameters(header, netlist, folder / "blocks", [TEMP], [VDD], noise=False)
        model = iq_vref_model.run(params, folder / "model")

        # Pick the code nearest the target, as a tester would
        vrefs = [model["vref"][(TEMP, VDD, code)] for code in range(CODES)]
        best, error_v = iqmeasure.best_code(list(range(CODES)), vrefs, TARGET_V)
    except (blocks.BlockError, iq_vref_model.ModelError, iqmeasure.MeasureError, KeyError, OSError) as error:
        print(f"trimmed: error: {error!r}", file=sys.stderr)
        return 1

    err_mv = error_v * 1e3
    with open(folder / "trimmed.data", "w") as handle:
        handle.write("seed best_code err_mv vref_mid_v\n")
        handle.write(f"{seed} {best} {err_mv:.6g} {vrefs[MID_CODE]:.9g}\n")

    print(f"err_mv = {err_mv:.6g}")
    print(f"best_code = {best}")
    print(f"vref_mid_v = {vrefs[MID_CODE]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
