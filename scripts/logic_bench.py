#!/usr/bin/env python3
"""Logic bench of the APC counter."""

import re
import subprocess
import sys
from pathlib import Path

SOURCES = [
    "rtl/apc_ctrl.sv",
    "benches/logic/apc_ctrl_model.sv",
    "benches/logic/apc_ctrl_tb.sv",
]
BUILD = Path("build/logic")
FIGURES = ("checks", "failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def is_figure(line):
    match = FIGURE_LINE.match(line)
    return bool(match) and match.group(1) in FIGURES


def parse_figures(lines):
    """Return the bench's figures, or raise BenchError when one is missing or garbled."""
    figures = {}
    for line in lines:
        if not is_figure(line):
            continue
        name, text = FIGURE_LINE.match(line).groups()
        if not re.fullmatch(r"\d+", text):
            raise BenchError(f"garbled figure line: {line.strip()!r}")
        if name in figures:
            raise BenchError(f"figure printed twice: {name}")
        figures[name] = int(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    if figures["checks"] == 0:
        raise BenchError("the bench made no checks")
    return figures


def run():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "apc_ctrl_tb.vvp"

    # Compile
    print("logic: compiling " + " ".join(SOURCES), flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), *SOURCES],
        capture_output=True,
        text=True,
    )
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    # Simulate, passing progress through
    print("logic: running " + str(image), flush=True)
    lines = []
    with subprocess.Popen(
        ["vvp", "-n", str(image)],
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    ) as simulation:
        for line in simulation.stdout:
            lines.append(line)
            if not is_figure(line):
                print("  " + line.rstrip(), flush=True)
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}")

    # Report
    figures = parse_figures(lines)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


def main():
    try:
        run()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
