import pytest

from tarlin import netlist
from tarlin.measure import MeasureError

CELL = """.subckt cell IN OUT G VDD VSS W=2
XM1 X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XM2 OUT G X VSS sky130_fd_pr__nfet_01v8_lvt W={W}
+ L=1
XMA G X VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
Cw_G G VSS 5f
.ends cell
.subckt top A B VDD VSS
X1 A B G1 VDD VSS cell
X2 B A G1 VDD VSS cell
.ends top
"""


def test_subcircuits_join_continuations():
    blocks = netlist.subcircuits(CELL)
    assert set(blocks) == {"cell", "top"}
    assert "L=1" in blocks["cell"][2]


def test_break_gate_net_moves_only_gates():
    text = netlist.break_gate_net(netlist.subcircuits(CELL)["cell"], "G", "cell_probe")
    lines = text.splitlines()
    assert lines[0] == ".subckt cell_probe IN OUT G VDD VSS G G_load W=2"
    assert "XM2 OUT G_load X VSS" in text
    assert "XMA G X VDD VDD" in text
    assert "Cw_G G VSS 5f" in text
    assert lines[-1] == ".ends cell_probe"


def test_break_gate_net_without_gate_fails():
    with pytest.raises(MeasureError):
        netlist.break_gate_net(netlist.subcircuits(CELL)["cell"], "OUT", "cell_probe")


def test_rename_instance_net():
    text = netlist.rename_instance_net(netlist.subcircuits(CELL)["top"], "G1", "top_probe", r"X2")
    assert "X1 A B G1 VDD VSS cell" in text
    assert "X2 B A G1_load VDD VSS cell" in text


def test_retarget_instance():
    text = netlist.retarget_instance(netlist.subcircuits(CELL)["top"], "top_probe", r"X1", "cell_probe", ["G", "G_load"])
    lines = text.splitlines()
    assert lines[0] == ".subckt top_probe A B VDD VSS G G_load"
    assert "X1 A B G1 VDD VSS G G_load cell_probe" in text
    assert "X2 B A G1 VDD VSS cell" in text


def test_retarget_needs_exactly_one_instance():
    with pytest.raises(MeasureError):
        netlist.retarget_instance(netlist.subcircuits(CELL)["top"], "top_probe", r"X[12]", "cell_probe", ["G"])
