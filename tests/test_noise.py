import math

import pytest

from tarlin import netlist, noise
from tarlin.measure import MeasureError

CELLS = """.subckt gm_cell INP INN OUTP OUTN VDD VSS
XM1PA1 OUTN INP X VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMLP DR DR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 $ long mirror
XMSP OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12
XMQP OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12
.ends gm_cell
.subckt cm_control_core SP SN VBP VDD VSS
XMRP1 XR SP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.27 L=19
.ends cm_control_core
.subckt biquad_1 INP INN OUTP OUTN VDD VSS
Xinput INP INN OUTP OUTN VDD VSS gm_cell
Xreplica INP INN VBP VDD VSS cm_control_core
XSNAP1 OUTP RNG_B AP1 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15
.ends biquad_1
.subckt biquad_2 INP INN OUTP OUTN VDD VSS
Xinput INP INN OUTP OUTN VDD VSS gm_cell
.ends biquad_2
.subckt filter INP INN OUTP OUTN VDD VSS
Xbiquad1 INP INN B1P B1N VDD VSS biquad_1
Xbiquad2 B1P B1N OUTP OUTN VDD VSS biquad_2
.ends filter
"""
DECK = "Xfilter inp inn outp outn vdd 0 filter\nRinp sourcep inp 20k\n"

M = "msky130_fd_pr__nfet_01v8_lvt"
DEVICES = {
    f"onoise_total.m.xfilter.xbiquad1.xinput.xm1pa1.{M}": 3e-5,
    f"onoise_total.m.xfilter.xbiquad2.xinput.xm1pa1.{M}": 4e-5,
    "onoise_total.m.xfilter.xbiquad2.xinput.xmlp.msky130_fd_pr__nfet_01v8": 2e-5,
    "onoise_total.m.xfilter.xbiquad1.xinput.xmsp.msky130_fd_pr__pfet_01v8": 1e-5,
    "onoise_total.m.xfilter.xbiquad1.xinput.xmqp.msky130_fd_pr__pfet_01v8": 0.5e-5,
    f"onoise_total.m.xfilter.xbiquad1.xreplica.xmrp1.{M}": 0.2e-5,
    f"onoise_total.m.xfilter.xbiquad1.xsnap1.{M}": 0.1e-5,
    "onoise_total_rinp": 0.3e-5,
}


def totals_text(devices):
    lines = [f"onoise_total = {math.sqrt(sum(v * v for v in devices.values())):.9e}",
             f"inoise_total = {1e-3:.6e}"]
    for name, value in devices.items():
        lines.append(f"{name} = {value:.9e}")
        suffixes = ("_thermal", "_1overf") if name.startswith("onoise_total_") else (".id", ".1overf", ".rd")
        for suffix in suffixes:
            lines.append(f"{name}{suffix} = {value / 2:.9e}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def types():
    return netlist.instance_types(CELLS + DECK)


def test_parts_are_left_out(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text(totals_text(DEVICES))
    devices = noise.device_totals(noise.read_totals(path))
    assert set(devices) == set(DEVICES)


def test_shares_by_group_and_biquad(types):
    groups, sections = noise.shares_pct(DEVICES, types)
    power = sum(v * v for v in DEVICES.values())
    assert groups["m1"] == pytest.approx((3e-5**2 + 4e-5**2) / power * 100)
    assert groups["amp_mirror"] == pytest.approx(2e-5**2 / power * 100)
    assert groups["source"] == pytest.approx(1e-5**2 / power * 100)
    assert groups["replica"] == pytest.approx(0.2e-5**2 / power * 100)
    assert groups["switch"] == pytest.approx(0.1e-5**2 / power * 100)
    # the unknown cell device and the bench resistor
    assert groups["other"] == pytest.approx((0.5e-5**2 + 0.3e-5**2) / power * 100)
    assert sum(groups.values()) == pytest.approx(100)
    assert sections["biquad2"] == pytest.approx((4e-5**2 + 2e-5**2) / power * 100)
    assert sections["biquad1"] + sections["biquad2"] + (0.3e-5**2 / power * 100) == pytest.approx(100)


def test_shares_follow_the_devices_both_ways(types):
    swapped = dict(DEVICES)
    first = f"onoise_total.m.xfilter.xbiquad1.xinput.xm1pa1.{M}"
    mirror = "onoise_total.m.xfilter.xbiquad2.xinput.xmlp.msky130_fd_pr__nfet_01v8"
    swapped[first], swapped[mirror] = DEVICES[mirror], DEVICES[first]
    before, _ = noise.shares_pct(DEVICES, types)
    after, _ = noise.shares_pct(swapped, types)
    assert after["m1"] < before["m1"]
    assert after["amp_mirror"] > before["amp_mirror"]


def test_devices_that_do_not_add_up_fail(tmp_path):
    text = totals_text(DEVICES).replace("onoise_total = ", "onoise_total = 2", 1)
    path = tmp_path / "totals.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise.device_totals(noise.read_totals(path))


@pytest.mark.parametrize("text", ["", "inoise_total = 1e-3\n", "onoise_total = 1e-4\nonoise_total_r1 = 1e-4x\n"])
def test_missing_or_garbled_totals_fail(tmp_path, text):
    path = tmp_path / "totals.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise.device_totals(noise.read_totals(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_totals(tmp_path / "absent.txt")
