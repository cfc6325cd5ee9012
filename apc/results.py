"""Figures printed by ngspice decks."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MissingFigure(Exception):
    """A figure that a measurement needs is absent or not a number."""


def read(text):
    """Every value printed as 'name = number', in order, by name."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def last(found, name):
    """The last value printed under name, as a float."""
    values = found.get(name.lower())
    if not values:
        raise MissingFigure(f"{name} was not printed")
    try:
        value = float(values[-1])
    except ValueError:
        raise MissingFigure(f"{name} = {values[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MissingFigure(f"{name} = {values[-1]} is not finite")
    return value


def run_folder(program):
    """The run folder that a post script reads: SIGNOFF_DIR, or the first argument."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit(f"{program}: give the run folder (SIGNOFF_DIR)")
    print(f"{program}: reading {folder}/run.log", file=sys.stderr)
    return folder


def read_log(folder, name="run.log"):
    path = Path(folder) / name
    if not path.is_file():
        raise MissingFigure(f"{path} does not exist")
    return read(path.read_text(errors="replace"))
