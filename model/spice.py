"""Block benches run at a sign-off corner."""

import re
import subprocess
from pathlib import Path

from apc import results

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """A block bench that did not run to its end."""


def inline(path, seen=()):
    """The lines of a deck file with its .include files written out in place."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        other = (path.parent / match[1]).resolve()
        if other not in seen:
            lines += inline(other, (*seen, path))
    return lines


def deck_text(deck, header, netlist, parameters=None, replace=None):
    """A bench deck with the corner's header and the signed-off cells first, then its parameters.

    The header and the cells come first, since ngspice keeps a subcircuit's
    first definition; the parameters come last, since its last .param wins."""
    title, *lines = inline(ROOT / deck)
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    for old, new in (replace or {}).items():
        body = body.replace(old, new)
    settings = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join([title, f".include {header}", f".include {netlist}", body, *settings, ".end"])


def simulate(deck, folder, name, header, netlist, parameters=None, replace=None):
    """Run one deck in the run folder and return its printed figures and its log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck_text(deck, header, netlist, parameters, replace))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{deck} stopped with exit {done.returncode}, see {folder}/{name}.log")
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise SimulationError(f"{deck}: {errors[0].strip()}, see {folder}/{name}.log")
    return results.read(log), log
