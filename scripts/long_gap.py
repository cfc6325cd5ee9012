#!/usr/bin/env python3
"""Decision point after a long parked gap."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from apc import decision, limits, results  # noqa: E402

DECK = ROOT / "benches/decision.sp"
OUT = ROOT / "build/long_gap"
# Time points at most this far apart through the search and the bursts
FINE_STEP = 50e-12
# Largest time step through the parked gaps
PARKED_STEP = 20e-9
RATES = (5e8, 1e9)
ZERO_DENSITIES = (0, 0.25, 0.5, 0.75)


def pattern_points(burst, periods):
    """PWL points of one burst's data, as deck expressions: a one at the start of every period."""
    points = []
    for period in range(periods):
        begin = f"start{burst}+{period}*period"
        points += [f"{{{begin}}} {{low}}", f"{{{begin}+edge}} {{vdd}}",
                   f"{{{begin}+high}} {{vdd}}", f"{{{begin}+high+edge}} {{low}}"]
    return points


def tick_points(windows):
    """PWL points that force a time point every FINE_STEP within the windows (start, stop) in seconds."""
    points, level = ["0 0"], 0
    for start, stop in windows:
        count = int((stop - start) / FINE_STEP) + 1
        for n in range(count + 1):
            level ^= 1
            points.append(f"{start + n * FINE_STEP:.10e} {level * 1e-3:g}")
    return points


def deck_text(text, park, rate, zero_density, nbits=64):
    """The decision deck with each burst after a parked gap and no repeating source."""
    bit = 1 / rate
    period = 2 * bit if zero_density == 0.5 else 4 * bit
    periods = round(nbits * bit / period)

    # Park before each burst
    text, found = re.subn(r"(?m)^\.param release1=\{searchend\+\w+\}", ".param release1={searchend+park}", text)
    for burst in (2, 3, 4):
        text, more = re.subn(rf"(?m)^\.param release{burst}=\{{end{burst - 1}\+32n\}}",
                             f".param release{burst}={{end{burst - 1}+8n+park}}", text)
        found = found and more
    if not found:
        raise ValueError("the decision deck's timeline has changed; its release lines were not found")
    text, found = re.subn(r"(?m)^\.param rate=\S+ zd=\S+", f".param park={park:g}\n.param rate={rate:g} zd={zero_density:g}", text)
    if not found:
        raise ValueError("the decision deck's rate and zero density line was not found")

    # Data of every burst written out, since a repeating source would cut the gaps into nanosecond steps
    lines = text.splitlines()
    index = next((i for i, line in enumerate(lines) if line.lower().startswith("vpattern ")), None)
    if index is None:
        raise ValueError("the decision deck has no Vpattern line")
    points = [point for burst in (1, 2, 3, 4) for point in pattern_points(burst, periods)]
    body = ["Vpattern pattern 0 pwl(0 {low}"] + [f"+ {point}" for point in points] + ["+ )"]
    lines[index:index + 1] = body

    # Fine time points through the search and the bursts, coarse ones through the gaps
    search = {name: float(re.search(rf"\b{name}=([\d.]+)", text)[1]) for name in ("searchstrobe", "searchcycle", "searchstrobes")}
    search_end = (search["searchstrobe"] + search["searchstrobes"] * search["searchcycle"]) * 1e-9
    windows, end = [(0, search_end + 2e-9)], search_end
    for burst in (1, 2, 3, 4):
        release = end + park + (8e-9 if burst > 1 else 0)
        end = release + 8e-9 + nbits * bit
        windows.append((release - 17e-9, end + 8e-9))
    tran = next(i for i, line in enumerate(lines) if line.lower().startswith(".tran"))
    ticks = tick_points(windows)
    lines[tran:tran + 1] = (["* Time points", "Vtick tick 0 pwl(" + ticks[0]] + [f"+ {point}" for point in ticks[1:]]
                            + ["+ )", "Rtick tick 0 1k", f".tran 50p {{tstop}} 0 {PARKED_STEP:g}"])
    text = "\n".join(lines) + "\n"

    # Includes from the bench folder
    text = text.replace(".include ../circuits/", f".include {ROOT}/circuits/")
    text = text.replace(".include lib/", f".include {ROOT}/benches/lib/")
    return text


def configuration(deck):
    return "\n".join(['include = "signoff/apc.toml"', "", "[[bench]]", 'name = "long_gap"',
                      f'deck = "{deck.relative_to(ROOT)}"', 'post = "python3 -m apc.decision"', ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--park", type=float, default=125e-6, help="parked gap before each burst, in seconds")
    parser.add_argument("--rate", type=float, default=1e9)
    parser.add_argument("--zd", type=float, default=0.5)
    args = parser.parse_args()
    if args.rate not in RATES or args.zd not in ZERO_DENSITIES or args.park <= 0:
        sys.exit(f"long gap: rate must be 5e8 or 1e9, zero density one of {ZERO_DENSITIES}, and the gap positive")
    known = limits.corners()
    if args.corner not in known:
        sys.exit(f"long gap: there is no corner {args.corner!r}; choose one of {', '.join(known)}")

    # Write the deck and its configuration
    OUT.mkdir(parents=True, exist_ok=True)
    deck = OUT / f"long_gap_{args.rate:g}_{args.zd:g}.sp"
    deck.write_text(deck_text(DECK.read_text(), args.park, args.rate, args.zd))
    config = OUT / "long_gap.toml"
    config.write_text(configuration(deck))
    out = OUT / args.corner
    print(f"long gap: {args.corner}, {args.park * 1e6:g} us parked before each burst, rate {args.rate:g}, "
          f"zero density {args.zd:g}; runs in {out}", flush=True)

    # Run it
    started = time.monotonic()
    process = subprocess.Popen(["signoff", "sim", str(config.relative_to(ROOT)), "long_gap", "--corner", args.corner,
                                "--samples", "0", "-j", "1", "--out", str(out)],
                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    while True:
        try:
            output, _ = process.communicate(timeout=60)
            break
        except subprocess.TimeoutExpired:
            print(f"long gap: simulating, {time.monotonic() - started:.0f} s", flush=True)
    logs = list(out.glob("spec/long_gap/*/run.log"))
    if process.returncode != 0 or len(logs) != 1:
        print(output, end="")
        sys.exit("long gap: the simulation failed")
    try:
        values = decision.figures(results.read_log(logs[0].parent))
    except (results.MissingFigure, ValueError) as error:
        print(output, end="")
        sys.exit(f"long gap: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    within = abs(values["error_ua"]) <= 15
    print(f"long gap: decision-point error {values['error_ua']:.3g} uA, "
          f"{'within' if within else 'outside'} the specification's 15 uA, in {time.monotonic() - started:.0f} s")
    sys.exit(0 if within else 1)


if __name__ == "__main__":
    main()
