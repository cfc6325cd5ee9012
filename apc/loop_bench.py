"""Whole loop at one corner, 1 Gb/s, zero density 0.5, 32-bit bursts, against the model."""

import sys

from model import bench, spice
from model import burst as bursts
from model import loop as model_loop
from model.parameters import ParameterError

from . import loop, results

START_CODE = 26
BURSTS = 8


def main():
    folder, header, netlist, corner, supply, temperature = bench.corner_run()

    # The model's codes first, from its own block benches at this corner
    try:
        parameters, _ = bench.measure(folder, header, netlist, corner, supply, temperature)
        burst = bursts.Burst(1e9, 0.5, 32)
        model_codes = model_loop.codes(parameters, burst, START_CODE, BURSTS)
    except (spice.SimulationError, results.MissingFigure, ParameterError, ValueError) as error:
        sys.exit(f"loop: the model failed: {error}")
    parameters.save(folder / "parameters.json")
    for number, code in enumerate(model_codes, 1):
        print(f"model_code_burst{number} = {code}")

    # Link the counter into the run folder, since ngspice lowers the case of a path it hands to Icarus
    counter = folder / "apc_ctrl.vvp"
    counter.unlink(missing_ok=True)
    counter.symlink_to(spice.ROOT / "build/rtl/apc_ctrl.vvp")

    # Analog blocks on transistors, counter in co-simulation
    print(f"loop: simulating the whole loop at {corner}", file=sys.stderr, flush=True)
    try:
        _, log = spice.simulate("benches/loop64.sp", folder, "loop32", header, netlist,
                                {"rate": 1e9, "zd": 0.5, "nbits": 32},
                                {"$ROOT/build/rtl/apc_ctrl.vvp": "./apc_ctrl.vvp"})
        codes = loop.burst_codes(log, supply)
    except (spice.SimulationError, results.MissingFigure, ValueError) as error:
        sys.exit(f"loop: {error}")
    for number, code in enumerate(codes, 1):
        print(f"code_burst{number} = {code}")
    print(f"code_error_lsb = {loop.error_against_model(codes, model_codes)}")


if __name__ == "__main__":
    main()
