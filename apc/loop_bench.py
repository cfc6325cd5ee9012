"""Whole loop at one corner, 1 Gb/s, zero density 0.5, 32-bit bursts, against the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import loop, results

ROOT = Path(__file__).resolve().parent.parent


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


def deck_text(header, netlist, counter):
    """The loop64 deck with 32-bit bursts, the corner's header and the signed-off cells."""
    body = "\n".join(line for line in inline(ROOT / "benches/loop64.sp")[1:] if line.strip().lower() != ".end")
    body = body.replace("$ROOT/build/rtl/apc_ctrl.vvp", counter)
    # The header and the cells come first, since ngspice keeps a subcircuit's first definition
    return "\n".join(["* Whole loop, 32-bit bursts", f".include {header}", f".include {netlist}", body,
                      ".param rate=1e9 zd=0.5 nbits=32", ".end"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    deck = folder / "loop32.sp"

    # Link the counter into the run folder, since ngspice lowers the case of a path it hands to Icarus
    counter = folder / "apc_ctrl.vvp"
    counter.unlink(missing_ok=True)
    counter.symlink_to(ROOT / "build/rtl/apc_ctrl.vvp")
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], "./apc_ctrl.vvp"))
    print(f"loop: simulating the whole loop at {corner}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "loop32.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"loop: ngspice failed, see {folder}/loop32.log")
    try:
        codes = loop.burst_codes(done.stdout, supply)
    except (results.MissingFigure, ValueError) as error:
        sys.exit(f"loop: {error}")
    for burst, code in enumerate(codes, 1):
        print(f"code_burst{burst} = {code}")

    # Score against the model's codes at this corner
    try:
        from . import model
    except ImportError:
        sys.exit("loop: the per-burst model is not built yet, so code_error_lsb has no reference")
    model_codes = model.loop_codes(corner)
    print(f"code_error_lsb = {loop.error_against_model(codes, model_codes)}")


if __name__ == "__main__":
    main()
