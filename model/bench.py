"""Model bench: parameters from block benches, the model, and the transistors' decision point."""

import os
import sys
from pathlib import Path

from apc import decision, limits, results

from . import burst as bursts
from . import noise, spice
from .parameters import ParameterError, Parameters, from_dc, from_edges, from_latch

# Decision cases of the specification, printed as the model gives them
CASES = [(rate, zero_density) for rate in (5e8, 1e9) for zero_density in (0, 0.25, 0.5, 0.75)]
COMPARED = (1e9, 0.5)


def corner_run():
    """Run folder, header, cells, corner, supply and temperature from signoff's environment."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        sys.exit(f"model: signoff's environment lacks {error}; run it as a command bench")


def measure(folder, header, netlist, corner, supply, temperature):
    """Every parameter of the model at one corner, each from its own block bench."""
    def simulate(deck, name, parameters=None):
        print(f"model: {name} at {corner}", file=sys.stderr, flush=True)
        return spice.simulate(deck, folder, name, header, netlist, parameters)

    values = from_dc(simulate("benches/model/dc.sp", "model_dc")[0])
    values |= from_latch(simulate("benches/model/latch.sp", "model_latch", {"rest": values["rest_mv"] / 1e3})[0])
    edges, residual = from_edges(simulate("benches/model/edges.sp", "model_edges")[0], values["leakage_ua"])
    values |= edges

    # Noise, an estimate from .noise
    mirror = noise.read_estimates(simulate("benches/model/noise_mirror.sp", "model_noise_mirror")[1], "mirror")
    latch = noise.read_estimates(simulate("benches/model/noise_latch.sp", "model_noise_latch")[1], "latch")
    values |= {"mirror_noise_white_a2_per_hz": mirror["white_density"], "mirror_noise_corner_hz": mirror["corner_frequency"],
               "latch_noise_mv": latch["latch_sigma"] * 1e3}
    for name, value in values.items():
        print(f"model: measured {name} = {value:.6g}", file=sys.stderr)
    return Parameters(kit=limits.kit(), corner=corner, supply_v=supply, temperature_c=temperature, **values), residual


def case_name(rate, zero_density):
    return f"rate{rate / 1e6:.0f}_zd{zero_density * 100:.0f}"


def main():
    folder, header, netlist, corner, supply, temperature = corner_run()
    try:
        parameters, residual = measure(folder, header, netlist, corner, supply, temperature)
    except (spice.SimulationError, results.MissingFigure, ParameterError, ValueError) as error:
        sys.exit(f"model: {error}")
    parameters.save(folder / "parameters.json")
    for name, value in vars(parameters).items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
    print(f"edge_fit_residual_fc = {residual:.4g}")

    # The model at every decision case
    try:
        points = {case: bursts.decision_point(parameters, bursts.Burst(*case, 64)) for case in CASES}
        noises = {case: bursts.input_noise_ua(parameters, bursts.Burst(*case, 64)) for case in CASES}
    except ValueError as error:
        sys.exit(f"model: {error}")
    for case, point in points.items():
        name = case_name(*case)
        print(f"model_error_ua_{name} = {point.error_ua:.6g}")
        print(f"model_slope_mv_per_ua_{name} = {point.slope_mv_per_ua:.6g}")
        print(f"model_noise_ua_{name} = {noises[case]:.6g}")

    # The transistors at the compared case
    rate, zero_density = COMPARED
    print(f"model: transistor decision at {corner}, {rate:g} b/s, zero density {zero_density:g}", file=sys.stderr, flush=True)
    try:
        found, _ = spice.simulate("benches/decision.sp", folder, "decision", header, netlist,
                                  {"rate": rate, "zd": zero_density})
        transistors = decision.figures(found)
    except (spice.SimulationError, results.MissingFigure, ValueError) as error:
        sys.exit(f"model: the transistor decision failed: {error}")
    model = points[COMPARED]
    print(f"transistor_error_ua = {transistors['error_ua']:.6g}")
    print(f"transistor_slope_mv_per_ua = {transistors['slope_mv_per_ua']:.6g}")
    print(f"model_error_ua = {model.error_ua:.6g}")
    print(f"decision_diff_ua = {model.error_ua - transistors['error_ua']:.6g}")


if __name__ == "__main__":
    main()
