"""Codes of the whole loop, burst by burst, and their scores."""

import os
import sys

from . import results

BITS = 6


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


def burst_codes(found, supply):
    """Code after each burst, from the bit voltages printed as loop_bitB_burstK, K from 1."""
    codes = []
    while True:
        burst = len(codes) + 1
        names = [f"loop_bit{bit}_burst{burst}" for bit in range(BITS - 1, -1, -1)]
        present = [name in found for name in names]
        if not any(present):
            break
        if not all(present):
            raise results.MissingFigure(f"burst {burst} lacks some of its code bits")
        codes.append(code_from_levels([results.last(found, name) for name in names], supply))
    if not codes:
        raise results.MissingFigure("no burst code was printed")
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
        codes = burst_codes(results.read_log(folder), supply)
        score = error_against_balance(codes)
    except (results.MissingFigure, ValueError) as error:
        sys.exit(f"loop: {error}")
    for burst, code in enumerate(codes, 1):
        print(f"code_burst{burst} = {code}")
    print(f"code_error_lsb = {score}")


if __name__ == "__main__":
    main()
