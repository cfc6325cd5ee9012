#!/usr/bin/env python3
"""Long records from the per-burst model."""

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from apc import limits  # noqa: E402
from model import burst as bursts  # noqa: E402
from model import loop, parameters  # noqa: E402

VARIANT_PATCH = ROOT / "tests/variants/no_compensation.patch"
RATES = [50e6, 80e6, 100e6, 155e6, 170e6, 200e6, 311e6, 400e6, 500e6, 622e6, 800e6, 1e9]
ZERO_DENSITIES = [0, 0.25, 0.5, 0.75]
DIFFERENCES_UA = list(range(-400, 601, 25))
DIFFERENCE_RATE = 5e8
BITS = 64
LOOP_BURSTS = 100
LOOP_SEED = 1

# An Automatic Power Control Circuit Suitable for High-Speed Burst-Mode
# Optical Transmitters, Section III.2: with a monitor current 100 uA above
# the 540 uA reference, the uncompensated comparator's X falls over the burst
# above these rates, and its decision point moves by up to 300 uA at 500 Mb/s
PAPER_FAILING_RATE = {0.5: 170e6, 0.75: 80e6}
PAPER_EXCESS_UA = 100
PAPER_SHIFT_UA = 300


def measure(tree, out, corner, schematic):
    """Run the model bench at one corner in a tree and return its parameters file."""
    command = ["signoff", "sim", "signoff/apc.toml", "model", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)] + (["--schematic"] if schematic else [])
    log = out.parent / f"{out.name}.log"
    print(f"records: model bench at {corner} in {tree}{' on the schematic' if schematic else ''}", flush=True)
    started = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=tree, stdout=stream, stderr=subprocess.STDOUT)
    path = out / "spec/model" / corner / "parameters.json"
    if not path.is_file():
        sys.exit(f"records: the model bench wrote no parameters (exit {done.returncode}), see {log}")
    if done.returncode != 0:
        print(f"records: signoff sim exited {done.returncode} after the bench wrote its parameters "
              f"(a missed row also ends it so), see {log}")
    print(f"records: parameters in {time.monotonic() - started:.0f} s", flush=True)
    return parameters.load(path)


def variant_tree(folder):
    """A copy of the tracked tree with the compensation switch taken out."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, files.decode().split("\0")):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder)], input=VARIANT_PATCH.read_bytes(), check=True)
    return folder


def error_or_none(design, burst):
    try:
        return bursts.decision_point(design, burst).error_ua
    except ValueError:
        return None


def records(designs):
    """Decision point against rate, X - R against the difference current, and a noisy loop."""
    result = {"rate_sweep": {}, "difference_sweep": {}, "rates": RATES, "zero_densities": ZERO_DENSITIES,
              "differences_ua": DIFFERENCES_UA, "difference_rate": DIFFERENCE_RATE, "bits": BITS}
    for name, design in designs.items():
        result["rate_sweep"][name] = {str(zd): [error_or_none(design, bursts.Burst(rate, zd, BITS)) for rate in RATES]
                                      for zd in ZERO_DENSITIES}
        result["difference_sweep"][name] = {
            str(zd): [bursts.strobe_voltage(design, bursts.Burst(DIFFERENCE_RATE, zd, BITS), design.reference_ua + difference)
                      for difference in DIFFERENCES_UA] for zd in ZERO_DENSITIES}
    design = designs["compensated"]
    burst = bursts.Burst(1e9, 0.5, 32)
    result["loop"] = {"rate": 1e9, "zero_density": 0.5, "bits": 32, "start": 26, "seed": LOOP_SEED,
                      "noise_ua": bursts.input_noise_ua(design, burst),
                      "codes": loop.codes(design, burst, 26, LOOP_BURSTS, LOOP_SEED),
                      "codes_without_noise": loop.codes(design, burst, 26, LOOP_BURSTS)}
    return result


def failing_rate(errors, excess=PAPER_EXCESS_UA):
    """The rate above which a monitor current `excess` above the reference no longer decides high,
    interpolated on a straight line between the two listed rates that straddle it."""
    previous = None
    for rate, error in zip(RATES, errors):
        if error is None:
            return rate
        if error >= excess:
            if previous is None:
                return rate
            low_rate, low_error = previous
            return low_rate + (rate - low_rate) * (excess - low_error) / (error - low_error)
        previous = rate, error
    return None


def report(result, corner):
    print(f"records: decision-point error in uA at {corner}, {BITS}-bit bursts (model)")
    for name, sweep in result["rate_sweep"].items():
        print(f"  {name}")
        print("    rate Mb/s  " + "  ".join(f"zd {zd:<5g}" for zd in ZERO_DENSITIES))
        for index, rate in enumerate(RATES):
            cells = ("  no point" if sweep[str(zd)][index] is None else f"{sweep[str(zd)][index]:9.2f}"
                     for zd in ZERO_DENSITIES)
            print(f"    {rate / 1e6:9.0f}  " + " ".join(cells))
    print(f"records: rate above which {PAPER_EXCESS_UA} uA of excess monitor current no longer decides high")
    for zd, paper in PAPER_FAILING_RATE.items():
        found = {name: failing_rate(sweep[str(zd)]) for name, sweep in result["rate_sweep"].items()}
        text = ", ".join(f"{name} {'none up to 1 Gb/s' if rate is None else f'{rate / 1e6:.0f} Mb/s'}"
                         for name, rate in found.items())
        print(f"  zero density {zd:g}: {text}; the reference paper's conventional comparator {paper / 1e6:g} Mb/s")
    index = RATES.index(DIFFERENCE_RATE)
    shifts = {name: sweep["0.5"][index] for name, sweep in result["rate_sweep"].items()}
    print(f"records: decision-point shift at 500 Mb/s, zero density 0.5: "
          + ", ".join(f"{name} {'none' if shift is None else f'{shift:.1f} uA'}" for name, shift in shifts.items())
          + f"; the reference paper's conventional comparator up to {PAPER_SHIFT_UA} uA")
    print(f"records: X - R at the strobe in mV against the difference current, {DIFFERENCE_RATE / 1e6:g} Mb/s")
    for name, sweep in result["difference_sweep"].items():
        for zd in ZERO_DENSITIES:
            values = sweep[str(zd)]
            print(f"  {name}, zd {zd:g}: " + " ".join(f"{difference}:{value:.0f}" for difference, value
                                                     in zip(DIFFERENCES_UA, values) if difference % 100 == 0))
    looped = result["loop"]
    print(f"records: loop over {LOOP_BURSTS} bursts from code 26, noise estimate {looped['noise_ua']:.3g} uA rms, seed {LOOP_SEED}")
    print("  codes " + " ".join(map(str, looped["codes"])))
    codes = looped["codes"][8:]
    print(f"  bursts 9 to {LOOP_BURSTS}: codes {min(codes)} to {max(codes)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    if args.corner not in limits.corners():
        sys.exit(f"records: there is no corner {args.corner!r}; choose one of {', '.join(limits.corners())}")

    out = ROOT / "build/records" / args.corner
    out.mkdir(parents=True, exist_ok=True)
    designs = {"compensated": measure(ROOT, out / "design", args.corner, schematic=False)}
    # The variant's patch changes the core's schematic, not its drawn layout
    tree = variant_tree(out / "variant_tree")
    designs["uncompensated"] = measure(tree, out / "variant", args.corner, schematic=True)

    result = records(designs)
    result["corner"] = args.corner
    (out / "records.json").write_text(json.dumps(result, indent=1) + "\n")
    report(result, args.corner)
    print(f"records: wrote {out / 'records.json'}")


if __name__ == "__main__":
    main()
