"""Core extraction with merged fingers

Extracts build/layout/apc_core.gds flat with Magic (capacitance only, every
coupling capacitor kept) and writes build/layout/apc_core.spice, the
netlist that the benches simulate. Magic gives one device a finger; this
script merges the fingers that share all four nets, type and size into one
multi-finger device (W summed, nf counted, junctions summed), as the
schematic draws them, and names it after the schematic's device on the same
nets, so that a bench's device probe reads the drawn device. A merged
device takes one mismatch draw scaled by its whole area, as the
schematic's devices do; Magic's own merge writes m= copies instead, which
would share the draw of one finger.

    python3 layout/extract.py [--gds FILE] [--out FILE]
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import OrderedDict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "apc_core"

# The layout is flattened first: extracted with its device cells, Magic
# merges the cells' substrate nodes into one and names it after the
# follower's isolated p-well, so every wire's capacitance to the substrate
# would land on Y.
MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {spice}
quit -noprompt
"""


def schematic_devices(path):
    """Schematic devices by model and nets, for naming the merged ones."""
    names = {}
    inside = False
    with open(path) as f:
        for line in f:
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == CELL
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0].upper() == "X":
                if "fet" in words[5] if len(words) > 5 else False:
                    d, g, s, b, model = words[1:6]
                    names[(model, g, b, tuple(sorted((d, s))))] = (words[0], d)
                elif len(words) > 3 and "cap" in words[3]:
                    names[(words[3], tuple(words[1:3]))] = (words[0], None)
    return names


def schematic_ports(path):
    """Port order of the schematic's subcircuit line."""
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == CELL:
                return words[2:]
    raise SystemExit(f"extract: no .subckt {CELL} in {path}")


def run_magic(gds, spice, workdir):
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    script = os.path.join(workdir, "extract.tcl")
    with open(script, "w") as f:
        f.write(MAGIC_SCRIPT.format(gds=gds, cell=CELL, spice=spice))
    print(f"extract: Magic extracts {gds}")
    log = os.path.join(workdir, "magic.log")
    with open(log, "w") as out:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
                       cwd=workdir, stdin=subprocess.DEVNULL, stdout=out,
                       stderr=subprocess.STDOUT, check=False)
    if not os.path.exists(spice):
        sys.stderr.write(open(log).read()[-2000:])
        raise SystemExit("extract: Magic wrote no netlist")


def joined(path):
    """Lines of a SPICE file with continuations joined."""
    lines = []
    with open(path) as f:
        for raw in f:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    return lines


def merge(lines):
    """Devices and capacitors of the flat netlist, fingers merged."""
    devices = OrderedDict()
    others = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".end", ".ends"):
            continue
        if words[0].lower() == ".subckt":
            continue
        name = words[0][0].upper()
        if name == "X" and "fet" in line:
            d, g, s, b, model = words[1:6]
            params = dict(p.split("=", 1) for p in words[6:])
            if "M" in params or "m" in params:
                raise SystemExit(f"extract: unexpected multiplier in {line}")
            w = float(params["w"])
            l = float(params["l"])
            # A finger's drain and source may lie either way round
            key = (model, g, b, tuple(sorted((d, s))), round(w, 4), round(l, 4))
            entry = devices.setdefault(key, {"d": d, "s": s, "w": 0.0, "nf": 0,
                                             "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            flip = (d, s) != (entry["d"], entry["s"])
            entry["w"] += w
            entry["nf"] += 1
            entry["ad"] += float(params["as" if flip else "ad"])
            entry["as"] += float(params["ad" if flip else "as"])
            entry["pd"] += float(params["ps" if flip else "pd"])
            entry["ps"] += float(params["pd" if flip else "ps"])
        elif name in ("X", "C"):
            others.append(words)
        else:
            raise SystemExit(f"extract: unread line: {line}")
    return devices, others


def canonical(words):
    """An element's words with a plain capacitor's two nets in sorted order."""
    if words[0][0].upper() == "C":
        return [words[0], *sorted(words[1:3]), *words[3:]]
    return list(words)


def farads(text):
    """A capacitor's value, as Magic writes it (1.5f or 1.5e-15)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fp]?)F?", text)
    if not match:
        raise SystemExit(f"extract: unread capacitance {text}")
    return float(match.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12}[match.group(2)]


def elements(devices, others, names):
    """The netlist's element lines: merged devices named after the schematic, then the rest.

    Magic writes its elements in an order that changes from run to run, and
    ngspice's results move with the order of its matrix, so the lines come in
    a sorted order that depends only on what was extracted."""
    lines, used, dummies = [], set(), 0
    for (model, g, b, pair, _w, l), e in sorted(devices.items()):
        name, drain = names.get((model, g, b, pair), (None, None))
        if name is None or name in used:
            # Shorted dummies have no schematic device
            dummies += 1
            name = f"XDUMMY{dummies}"
        used.add(name)
        # A dummy's drain is the first of its two nets by name
        drain = drain or min(e["d"], e["s"])
        if drain != e["d"]:
            # Drain and source the schematic's way round
            e = dict(e)
            e["d"], e["s"] = e["s"], e["d"]
            e["ad"], e["as"] = e["as"], e["ad"]
            e["pd"], e["ps"] = e["ps"], e["pd"]
        lines.append(f"{name} {e['d']} {g} {e['s']} {b} {model} W={e['w']:.4g} L={l:.4g} nf={e['nf']} "
                     f"ad={e['ad']:.5g} as={e['as']:.5g} pd={e['pd']:.5g} ps={e['ps']:.5g}")
    ordered = sorted((canonical(words) for words in others), key=lambda words: (words[0][0].upper(), words[1:]))
    for n, words in enumerate(ordered):
        name = names.get((words[3], tuple(words[1:3])), (None, None))[0] if len(words) > 3 else None
        lines.append(" ".join([name or f"{words[0][0].upper()}E{n}"] + words[1:]))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=os.path.join(ROOT, "build/layout/apc_core.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build/layout/apc_core.spice"))
    parser.add_argument("--schematic", default=os.path.join(ROOT, "circuits/apc_core.sp"))
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        raise SystemExit(f"extract: no layout {args.gds}")
    ports = schematic_ports(args.schematic)
    names = schematic_devices(args.schematic)
    with tempfile.TemporaryDirectory() as work:
        flat = os.path.join(work, "flat.spice")
        run_magic(os.path.abspath(args.gds), flat, work)
        lines = joined(flat)
    header = [l for l in lines if l.split() and l.split()[0].lower() == ".subckt"]
    if not header or header[0].split()[1] != CELL + "_flat":
        raise SystemExit(f"extract: Magic's netlist has no subcircuit {CELL}_flat")
    found = header[0].split()[2:]
    if sorted(found) != sorted(ports):
        raise SystemExit(f"extract: layout pins {found} differ from the schematic's {ports}")
    # Every net of the core is labelled, so a name that Magic made up is a
    # piece of metal that reaches no labelled net: it would float in the
    # simulation
    stray = sorted({w for l in lines for w in l.split()[1:3] if w.endswith("#")})
    if stray:
        raise SystemExit(f"extract: unlabelled nets in the layout: {' '.join(stray)}")
    devices, others = merge(lines)
    fingers = sum(e["nf"] for e in devices.values())
    capacitance = sum(farads(w[3]) for w in others if w[0][0].upper() == "C")
    with open(args.out, "w") as f:
        f.write(f"* {CELL}, extracted from its layout by Magic, capacitance only\n")
        f.write("* Generated by layout/extract.py; fingers merged into multi-finger devices\n")
        f.write(f".subckt {CELL} {' '.join(ports)}\n")
        f.writelines(line + "\n" for line in elements(devices, others, names))
        f.write(".ends\n")
    print(f"extract: {fingers} fingers as {len(devices)} devices, {len(others)} capacitors "
          f"and devices besides, {capacitance * 1e15:.0f} fF of wiring; wrote {args.out}")


if __name__ == "__main__":
    main()
