#!/usr/bin/env python3
"""Counter's routed netlist as a SPICE subcircuit.

Reads the flow's final Verilog netlist and its SPEF, and writes apc_ctrl as a
subcircuit of the kit's standard cells, with each routed net's total
capacitance lumped to ground. The wire resistance is left out: the netlist is
for the counter's supply current, which is the charge of each net.

The physical-only cells (taps, decaps and fills) are not in the flow's final
Verilog, so their leakage and their decoupling are left out too.

Ports, in this order:
    clk rst_n burst_en pwr_dn dec init5..init0
    strobe rst_int smp code5..code0 vddd vssd
"""

import argparse
import os
import re
import sys

PORTS = (["clk", "rst_n", "burst_en", "pwr_dn", "dec"]
         + [f"init[{bit}]" for bit in range(5, -1, -1)]
         + ["strobe", "rst_int", "smp"]
         + [f"code[{bit}]" for bit in range(5, -1, -1)])
SUPPLY = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
INSTANCE = re.compile(r"^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
DECLARATION = re.compile(r"^(input|output|wire)\s+(\[(\d+):(\d+)\]\s+)?(.+)$", re.S)


class NetlistError(Exception):
    pass


def progress(text):
    print(f"counter netlist: {text}", flush=True)


def read_cell_ports(path):
    """Return each kit cell's SPICE port order."""
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no subcircuits in {path}")
    return ports


def clean_name(name):
    """Verilog or SPEF net name to a plain net name."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name.replace("\\", "")


def spice_name(name):
    """Net name that ngspice reads: brackets become an underscore and the bit."""
    return re.sub(r"\[(\d+)\]", r"\1", name).replace("[", "_").replace("]", "_")


def read_verilog(path):
    """Return the module name, its declared nets and its cell instances."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    match = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*)\bendmodule", text, re.S)
    if not match:
        raise NetlistError(f"no module in {path}")
    module, body = match[1], match[3]
    nets = set()
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            names = [clean_name(name) for name in declaration[5].split(",")]
            for name in names:
                if declaration[2]:
                    high, low = int(declaration[3]), int(declaration[4])
                    step = 1 if high >= low else -1
                    nets.update(f"{name}[{bit}]" for bit in range(low, high + step, step))
                else:
                    nets.add(name)
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"assign in the final netlist is not handled: {statement!r}")
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"unparsed statement: {statement[:80]!r}")
        cell, name, pins = instance[1], clean_name(instance[2]), instance[3]
        connections = {pin: clean_name(net) for pin, net in CONNECTION.findall(pins + " ")}
        if pins.count(".") != len(connections):
            raise NetlistError(f"unparsed connection in {name}: {pins[:80]!r}")
        instances.append((cell, name, connections))
    return module, nets, instances


def read_spef(path):
    """Return each net's total capacitance in farads."""
    names = {}
    caps = {}
    unit = None
    section = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "*C_UNIT":
                scale = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
                unit = float(fields[1]) * scale[fields[2].upper()]
            elif fields[0] == "*NAME_MAP":
                section = "map"
            elif fields[0] == "*D_NET":
                section = None
                net = fields[1]
                net = names.get(net, net)
                if unit is None:
                    raise NetlistError("SPEF has no *C_UNIT ahead of its nets")
                caps[clean_name(net)] = float(fields[2]) * unit
            elif section == "map" and fields[0].startswith("*") and len(fields) == 2:
                names[fields[0]] = fields[1]
            elif section == "map" and fields[0].startswith("*"):
                section = None
    if not caps:
        raise NetlistError(f"no nets in {path}")
    return caps


def write_subcircuit(module, nets, instances, cell_ports, caps, out):
    missing_ports = [port for port in PORTS if port not in nets]
    if missing_ports:
        raise NetlistError("module lacks ports: " + ", ".join(missing_ports))
    lines = [
        "* Counter's routed netlist",
        "* Generated by scripts/counter_netlist.py from the flow's final netlist",
        "* and SPEF; run make counter, and edit neither this file nor its sources.",
        f".subckt {module} " + " ".join(spice_name(port) for port in PORTS) + " vddd vssd",
    ]
    floating = 0
    for cell, name, connections in instances:
        if cell not in cell_ports:
            raise NetlistError(f"{name}: {cell} is not a kit cell")
        pins = []
        for pin in cell_ports[cell]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif connections.get(pin):
                pins.append(spice_name(connections[pin]))
            else:
                # An unconnected output, such as a flop's Q_N, gets a net of
                # its own; an unconnected input would float and is an error.
                if pin not in ("Q", "Q_N", "X", "Y", "COUT", "SUM"):
                    raise NetlistError(f"{name}: input {pin} of {cell} is unconnected")
                floating += 1
                pins.append(f"open{floating}")
        unknown = set(connections) - set(cell_ports[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pins " + ", ".join(sorted(unknown)))
        lines.append(f"X{spice_name(name)} " + " ".join(pins) + f" {cell}")
    wire_total = 0.0
    for index, (net, cap) in enumerate(sorted(caps.items())):
        if cap <= 0:
            continue
        if net not in nets:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        wire_total += cap
        lines.append(f"Cwire{index} {spice_name(net)} vssd {cap * 1e15:.4g}f")
    lines.append(f".ends {module}")
    out.write("\n".join(lines) + "\n")
    return len(instances), len(caps), wire_total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="the flow's final netlist, 6_final.v")
    parser.add_argument("spef", help="the flow's final SPEF, 6_final.spef")
    parser.add_argument("out", help="SPICE file to write")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("counter netlist: PDK_ROOT must point at the kit", file=sys.stderr)
        return 1
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref",
                           "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    try:
        progress(f"reading {arguments.verilog}")
        module, nets, instances = read_verilog(arguments.verilog)
        progress(f"reading {arguments.spef}")
        caps = read_spef(arguments.spef)
        cell_ports = read_cell_ports(library)
        os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
        with open(arguments.out + ".part", "w") as out:
            cells, wired, total = write_subcircuit(module, nets, instances, cell_ports, caps, out)
        os.replace(arguments.out + ".part", arguments.out)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"counter netlist: {error}", file=sys.stderr)
        return 1
    progress(f"{cells} cells, {wired} routed nets, {total * 1e15:.0f} fF of wiring; "
             f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
