#!/usr/bin/env python3
"""Whole loop at one corner, rate and zero density."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from apc import limits, results  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RATES = {5e8: "500 Mb/s", 1e9: "1 Gb/s"}
ZERO_DENSITIES = (0, 0.25, 0.5, 0.75)
CODE_LINE = re.compile(r"^loop_code_burst(\d+)\s*=\s*(\S+)", re.M)
REPORT_EVERY = 30


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{what} {text!r} is not a number") from None


def case(corner, rate, zero_density, known):
    """The checked case, or ValueError with the reason."""
    if corner not in known:
        raise ValueError(f"there is no corner {corner!r}; choose one of {', '.join(known)}")
    rate_value = number(rate, "rate")
    if rate_value not in RATES:
        raise ValueError(f"rate {rate} is not one of the bench's rates: 5e8 (500 Mb/s) or 1e9 (1 Gb/s)")
    density = number(zero_density, "zero density")
    if density not in ZERO_DENSITIES:
        raise ValueError(f"zero density {zero_density} is not one of {', '.join(map(str, ZERO_DENSITIES))}")
    return corner, rate_value, density


def command(corner, rate, zero_density, out):
    """The signoff command for exactly one loop; one --at for each parameter."""
    return ["signoff", "sim", "signoff/apc.toml", "loop64", "--corner", corner,
            "--at", f"rate={rate:g}", "--at", f"zd={zero_density:g}", "--samples", "0", "-j", "1", "--out", str(out)]


def new_codes(folder, seen):
    """Codes printed since the last call, as (burst, code)."""
    found = []
    for log in folder.glob("spec/loop64/*/run.log"):
        for burst, code in CODE_LINE.findall(log.read_text(errors="replace")):
            if int(burst) not in seen:
                seen.add(int(burst))
                found.append((int(burst), code))
    return sorted(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", default="1e9")
    parser.add_argument("--zd", default="0.5")
    args = parser.parse_args()
    try:
        corner, rate, zero_density = case(args.corner, args.rate, args.zd, limits.corners())
    except ValueError as error:
        sys.exit(f"loop: {error}")

    # Start the one loop
    out = ROOT / "build/loop" / f"{corner}_{rate:g}_{zero_density:g}"
    print(f"loop: {corner}, {RATES[rate]}, zero density {zero_density:g}, 64-bit bursts from code 26; runs in {out}", flush=True)
    started = time.monotonic()
    # Clear the last run first, so that its codes are not read as this one's
    shutil.rmtree(out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(command(corner, rate, zero_density, out), cwd=ROOT, stdout=stream,
                                   stderr=subprocess.STDOUT)

    # Print each burst's code as the simulation reaches it
    seen, reported = set(), started
    while process.poll() is None:
        time.sleep(1)
        for burst, code in new_codes(out, seen):
            print(f"loop: burst {burst}: code {float(code):.0f} ({time.monotonic() - started:.0f} s)", flush=True)
        if time.monotonic() - reported >= REPORT_EVERY:
            reported = time.monotonic()
            print(f"loop: simulating, {reported - started:.0f} s, {len(seen)} of 8 bursts", flush=True)
    for burst, code in new_codes(out, seen):
        print(f"loop: burst {burst}: code {float(code):.0f}", flush=True)
    posts = list(out.glob("spec/loop64/*/post.log"))
    figures = results.read(posts[0].read_text(errors="replace")) if len(posts) == 1 else {}
    # signoff also exits non-zero when the loop misses its row, so judge by the printed score
    if "code_error_lsb" not in figures:
        print(log.read_text(errors="replace"), end="")
        sys.exit(f"loop: the simulation failed after {time.monotonic() - started:.0f} s")

    # Codes from the bench's post script
    codes = [int(results.last(figures, f"code_burst{burst}")) for burst in range(1, 9)]
    print(f"loop: codes after each burst: {' '.join(map(str, codes))}")
    print(f"loop: largest distance from code 30 over bursts 6 to 8: {results.last(figures, 'code_error_lsb'):.0f} LSB")
    print(f"loop: done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
