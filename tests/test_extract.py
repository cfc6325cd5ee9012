"""Extracted netlist written in one order whatever Magic's."""

import importlib.util
import random
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("extract", ROOT / "layout/extract.py")
extract = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extract)

# A flat netlist as Magic writes it: two fingers of one device, either way
# round, a shorted dummy, a MIM capacitor and coupling capacitors
FLAT = [
    "X0 a g b vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1 as=2 pd=3 ps=4",
    "X1 b g a vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=5 as=6 pd=7 ps=8",
    "X2 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1 as=1 pd=1 ps=1",
    "X3 r vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32",
    "C0 y a 7.9f",
    "C1 a d 0.7f",
    "C2 db a 0.7f",
]
NAMES = {("sky130_fd_pr__nfet_01v8", "g", "vssa", ("a", "b")): ("XM1", "a"),
         ("sky130_fd_pr__cap_mim_m3_1", ("r", "vssa")): ("XCR", None)}


def written(lines):
    devices, others = extract.merge(lines)
    return extract.elements(devices, others, NAMES)


def test_any_order_of_magic_gives_one_netlist():
    first = written(FLAT)
    for seed in range(20):
        shuffled = FLAT[:]
        random.Random(seed).shuffle(shuffled)
        # Magic's own element names change with its order too
        renamed = [f"{line[0]}{n} {line.split(maxsplit=1)[1]}" for n, line in enumerate(shuffled)]
        assert written(renamed) == first


def test_merged_device_keeps_the_schematic_drain_and_both_fingers():
    device = written(FLAT)[0]
    assert device.startswith("XM1 a g b vssa sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2")
    # The second finger's source strip is the first's drain
    assert "ad=7 as=7 pd=11 ps=11" in device


def test_coupling_capacitors_are_sorted_by_their_nets():
    lines = written(FLAT)
    capacitors = [line for line in lines if line.startswith("CE")]
    assert capacitors == ["CE0 a d 0.7f", "CE1 a db 0.7f", "CE2 a y 7.9f"]
    assert any(line.startswith("XCR r vssa") for line in lines)
