"""Codes of the whole loop, burst by burst, and their scores."""

import os
import re
import sys
from pathlib import Path

from . import results

BITS = 6
BITS_LINE = re.compile(r"^\s*loop_bits_burst(\d+):(.*)$", re.M)


def code_from_levels(levels, supply):
    """The code from its bit voltages, most significant first; each must lie near a rail."""
    if len(levels) != BITS:
        raise ValueError(f"a code has {BITS} bits, not {len(levels)}")
    code = 0
    for level in levels:
        if not -0.1 * supply <= level <= 1.1 * supply or 0.2 * supply < level < 0.8 * supply:
            raise ValueError(f"bit level {level:g} V is not near a rail of {supply:g} V")
        code = 2 * code + (level > supply / 2)
    return code


def burst_codes(text, supply):
    """Code after each burst, from the bit levels printed as 'loop_bits_burstK: b5 ... b0', K from 1.

    Where the deck also printed loop_code_burstK, the two must agree."""
    levels = {}
    for burst, words in BITS_LINE.findall(text):
        try:
            levels[int(burst)] = [float(word) for word in words.split()]
        except ValueError:
            raise results.MissingFigure(f"burst {burst} has a garbled bit level: {words.strip()}") from None
    if not levels:
        raise results.MissingFigure("no burst code was printed")
    if sorted(levels) != list(range(1, len(levels) + 1)):
        raise results.MissingFigure(f"bursts {sorted(levels)} were printed, not 1 to {len(levels)}")
    codes = [code_from_levels(levels[burst], supply) for burst in sorted(levels)]
    found = results.read(text)
    for burst, code in enumerate(codes, 1):
        name = f"loop_code_burst{burst}"
        if name in found and results.last(found, name) != code:
            raise ValueError(f"burst {burst}: the deck printed code {results.last(found, name):g}, its bits read {code}")
    return codes


def error_against_balance(codes, balance=30, bursts=(6, 8)):
    """Largest distance from the balance code over bursts 6 to 8 (counted from 1)."""
    first, final = bursts
    if len(codes) < final:
        raise ValueError(f"{len(codes)} bursts ran, the score needs {final}")
    return max(abs(code - balance) for code in codes[first - 1:final])


def error_against_model(codes, model_codes, bursts=(6, 8), model_bursts=(5, 8)):
    """Largest distance, over bursts 6 to 8, from the transistor loop's code to the nearest
    code that the model takes in bursts 5 to 8. A tie at balance, where the transistors
    dither between 30 and 31 and the model between 29 and 30, then scores 1 rather than 2."""
    first, final = bursts
    model_first, model_final = model_bursts
    if len(codes) < final or len(model_codes) < model_final:
        raise ValueError("too few bursts for the score")
    reached = set(model_codes[model_first - 1:model_final])
    return max(min(abs(code - other) for other in reached) for code in codes[first - 1:final])


def main():
    folder = results.run_folder("loop")
    supply = float(os.environ.get("SIGNOFF_VDD") or (sys.argv[2] if len(sys.argv) > 2 else 0))
    if supply <= 0:
        sys.exit("loop: give the supply (SIGNOFF_VDD)")
    try:
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise results.MissingFigure(f"{log} does not exist")
        codes = burst_codes(log.read_text(errors="replace"), supply)
        score = error_against_balance(codes)
    except (results.MissingFigure, ValueError) as error:
        sys.exit(f"loop: {error}")
    for burst, code in enumerate(codes, 1):
        print(f"code_burst{burst} = {code}")
    print(f"code_error_lsb = {score}")


if __name__ == "__main__":
    main()
