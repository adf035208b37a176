import importlib.util
from pathlib import Path

import pytest

from tarlin.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("devices_op",
                                              Path(__file__).resolve().parents[1] / "benches" / "devices_op.py")
devices_op = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(devices_op)

BLOCK = """.subckt cell IN OUT VDD VSS
* XMcomment X IN VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=7
XM1 X IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail
XM2 OUT IN X VSS sky130_fd_pr__nfet_01v8 W=0.50 L=20.0 ad=0.2 as=0.2 pd=2 ps=2 $ same size
XM3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8
+ W=1 L=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=650000u l=150000u
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=24.29 $ plate
Xinner IN OUT VDD VSS gm_cell
Cw_OUT OUT VSS 5f
.ends cell
"""


def test_distinct_sizes():
    sizes = devices_op.mosfet_sizes(BLOCK)
    assert set(sizes) == {("sky130_fd_pr__nfet_01v8", 0.5, 20.0), ("sky130_fd_pr__pfet_01v8", 1.0, 4.0),
                          ("sky130_fd_pr__pfet_01v8_hvt", 0.65, 0.15)}


def test_first_instance_gives_the_junction():
    sizes = devices_op.mosfet_sizes(BLOCK)
    assert sizes[("sky130_fd_pr__nfet_01v8", 0.5, 20.0)] == {"ad": 0.145, "as": 0.145, "pd": 1.58, "ps": 1.58}


def test_continuation_lines():
    sizes = devices_op.mosfet_sizes(BLOCK)
    assert sizes[("sky130_fd_pr__pfet_01v8", 1.0, 4.0)]["pd"] == 2.58


def test_capacitors_cells_and_comments_are_ignored():
    models = {model for model, _, _ in devices_op.mosfet_sizes(BLOCK)}
    assert not any("cap_mim" in model or model == "gm_cell" for model in models)
    assert ("sky130_fd_pr__nfet_01v8", 7.0, 7.0) not in devices_op.mosfet_sizes(BLOCK)


@pytest.mark.parametrize("line", ["XM5 D G S B sky130_fd_pr__nfet_01v8 L=1 ad=0.1",
                                  "XM5 D G S B sky130_fd_pr__nfet_01v8_lvt W=1",
                                  "XM5 D G S B sky130_fd_pr__pfet_01v8 W={w} L=1"])
def test_missing_or_unreadable_size_fails(line):
    with pytest.raises(MeasureError, match="XM5"):
        devices_op.mosfet_sizes(line + "\n", "block.spice")
