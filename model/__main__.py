"""Per-burst model from the command line."""

import argparse
import sys
from pathlib import Path

from . import burst as bursts
from . import loop
from .parameters import ParameterError, load


def arguments(words):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, bits in (("decision", 64), ("loop", 32)):
        command = commands.add_parser(name)
        command.add_argument("parameters", type=Path, help="parameters.json from the model bench")
        command.add_argument("--rate", type=float, default=1e9, help="bit/s")
        command.add_argument("--zd", type=float, default=0.5, help="zero density")
        command.add_argument("--bits", type=int, default=bits, help="burst length")
    commands.choices["loop"].add_argument("--start", type=int, default=26, help="code before the first burst")
    commands.choices["loop"].add_argument("--bursts", type=int, default=8)
    commands.choices["loop"].add_argument("--seed", type=int, help="add the noise estimate, drawn from this seed")
    return parser.parse_args(words)


def main(words=None):
    args = arguments(sys.argv[1:] if words is None else words)
    try:
        parameters = load(args.parameters)
        burst = bursts.Burst(args.rate, args.zd, args.bits)
        point = bursts.decision_point(parameters, burst)
        noise = bursts.input_noise_ua(parameters, burst)
        codes = loop.codes(parameters, burst, args.start, args.bursts, args.seed) if args.command == "loop" else None
    except (ParameterError, ValueError) as error:
        sys.exit(f"model: {error}")

    print(f"model: {parameters.corner}, {args.rate:g} b/s, zero density {args.zd:g}, {args.bits}-bit bursts")
    print(f"decision_point_ua = {point.monitor_ua:.6g}")
    print(f"error_ua = {point.error_ua:.6g}")
    print(f"slope_mv_per_ua = {point.slope_mv_per_ua:.6g}")
    print(f"noise_ua = {noise:.6g} (estimate from .noise)")
    if codes is not None:
        print(f"codes = {' '.join(map(str, codes))}")


if __name__ == "__main__":
    main()
