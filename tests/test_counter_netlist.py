"""Counter's routed netlist as a SPICE subcircuit."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "counter_netlist.py"
spec = importlib.util.spec_from_file_location("counter_netlist", SCRIPT)
counter_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(counter_netlist)

CELLS = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfbbp_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
.ends
"""

PORTS = """\
module apc_ctrl (burst_en, clk, dec, pwr_dn, rst_int, rst_n, smp, strobe, code, init);
 input burst_en;
 input clk;
 input dec;
 input pwr_dn;
 output rst_int;
 input rst_n;
 output smp;
 output strobe;
 output [5:0] code;
 input [5:0] init;
"""

VERILOG = PORTS + """\
 wire \\clear_n[0] ;
 wire _001_;

 sky130_fd_sc_hd__inv_1 _090_ (.A(dec),
    .Y(_001_));
 sky130_fd_sc_hd__dfbbp_1 \\code[0]$_DFFSRE_PPNP_  (.CLK(clk),
    .D(_001_),
    .RESET_B(\\clear_n[0] ),
    .SET_B(init[0]),
    .Q(code[0]));
endmodule
"""

SPEF = """\
*C_UNIT 1 PF
*NAME_MAP
*1 _001_
*2 clear_n\\[0\\]
*3 clk

*D_NET *1 0.0012
*CONN
*END

*D_NET *2 0.0005
*END

*D_NET *3 0.0200
*END
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def convert(tmp_path, verilog=VERILOG, spef=SPEF):
    cells = counter_netlist.read_cell_ports(write(tmp_path, "cells.spice", CELLS))
    module, nets, instances = counter_netlist.read_verilog(write(tmp_path, "final.v", verilog))
    caps = counter_netlist.read_spef(write(tmp_path, "final.spef", spef))
    out = tmp_path / "out.spice"
    with open(out, "w") as handle:
        counted = counter_netlist.write_subcircuit(module, nets, instances, cells, caps, handle)
    return out.read_text().splitlines(), counted


def test_ports_in_the_benches_order(tmp_path):
    lines, _ = convert(tmp_path)
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[1:] == [
        "apc_ctrl", "clk", "rst_n", "burst_en", "pwr_dn", "dec",
        "init5", "init4", "init3", "init2", "init1", "init0",
        "strobe", "rst_int", "smp",
        "code5", "code4", "code3", "code2", "code1", "code0", "vddd", "vssd"]


def test_cells_take_the_kits_pin_order(tmp_path):
    lines, (cells, nets, total) = convert(tmp_path)
    assert "X_090_ dec vssd vssd vddd vddd _001_ sky130_fd_sc_hd__inv_1" in lines
    flop = next(line for line in lines if "dfbbp" in line).split()
    assert flop[1:-1] == ["clk", "_001_", "clear_n0", "init0", "vssd", "vssd", "vddd", "vddd",
                          "code0", "open1"]
    assert cells == 2 and nets == 3
    assert total == pytest.approx(21.7e-15)


def test_wiring_lumped_per_net(tmp_path):
    lines, _ = convert(tmp_path)
    wires = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Cwire")}
    assert wires == {"_001_": "1.2f", "clear_n0": "0.5f", "clk": "20f"}


@pytest.mark.parametrize("source, old, new, message", [
    ("verilog", "    .SET_B(init[0]),\n", "", "SET_B"),
    ("verilog", "sky130_fd_sc_hd__inv_1 _090_", "sky130_fd_sc_hd__inv_9 _090_", "inv_9"),
    ("verilog", " input dec;\n", "", "dec"),
    ("spef", "*3 clk", "*3 clk_lost", "clk_lost"),
], ids=["unconnected input", "unknown cell", "missing port", "net missing from the netlist"])
def test_faulty_input_is_refused(tmp_path, source, old, new, message):
    texts = {"verilog": VERILOG, "spef": SPEF}
    assert old in texts[source]
    texts[source] = texts[source].replace(old, new)
    with pytest.raises(counter_netlist.NetlistError, match=message):
        convert(tmp_path, **texts)
