#!/usr/bin/env python3

import argparse
import json
import os
import re
import sys
from pathlib import Path

WIRE_LOAD = "5f"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# RTL port to subcircuit pin, in subcircuit order
CONTROL_PINS = {
    "refclk": "refclk",
    "rst_n": "RST_N",
    "range": "RANGE",
    "rng": "RNG",
    "rng_b": "RNG_B",
    "reset": "RESET",
    "fast": "FAST",
    "ready": "READY",
}


class NetlistError(Exception):
    pass


def read_cell_pins(spice_path):
    pins = {}
    text = Path(spice_path).read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no .subckt lines in {spice_path}")
    return pins


def net_names(module, pin_map):
    names = {}
    for port, info in module["ports"].items():
        if port not in pin_map:
            raise NetlistError(f"module port {port} has no subcircuit pin")
        bits = info["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide, expected 1")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"port {port} is tied to constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {pin_map[port]} share one net")
        names[bit] = pin_map[port]
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = re.sub(r"\W", "_", name)
            names[bit] = f"{label}_{index}" if len(bits) > 1 else label
    return names


def node(bit, names):
    if bit == "0":
        return "VSS"
    if bit == "1":
        return "VDD"
    if isinstance(bit, str):
        raise NetlistError(f"undefined bit {bit!r} in the netlist")
    return names.setdefault(bit, f"n{bit}")


def write_subckt(netlist, cell_pins, top, pin_map, name=None):
    name = name or top
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the JSON netlist")
    module = modules[top]
    missing = set(pin_map) - set(module["ports"])
    if missing:
        raise NetlistError(f"module {top} lacks ports {sorted(missing)}")
    names = net_names(module, pin_map)

    lines = [f".subckt {name} " + " ".join(pin_map.values()) + " VDD VSS"]
    signal_nets = []
    cell_count = 0
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell_name} of type {kind} has no SPICE subcircuit")
        connections = cell["connections"]
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"pin {pin} of {kind} ({cell_name}) is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
            net = node(bits[0], names)
            nodes.append(net)
            if net not in ("VDD", "VSS") and net not in signal_nets:
                signal_nets.append(net)
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            raise NetlistError(f"{cell_name} connects {sorted(extra)}, unknown to {kind}")
        short = kind.removeprefix("sky130_fd_sc_hd__")
        lines.append(f"X{index}_{short} " + " ".join(nodes) + f" {kind}")
        cell_count += 1
    if cell_count == 0:
        raise NetlistError(f"module {top} has no cells")

    # The kit cells carry no wiring capacitance. Without it a flop's output can
    # change within the same time step as the clock and race the next flop.
    for net in signal_nets:
        lines.append(f"Cw_{net} {net} VSS {WIRE_LOAD} $ wire estimate")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", cell_count


def main(argv=None):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    default_cells = f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=default_cells, help="kit cell SPICE library")
    parser.add_argument("--top", default="control", help="module to write")
    parser.add_argument("--name", help="name of the subcircuit (default: the module's)")
    args = parser.parse_args(argv)

    try:
        netlist = json.loads(Path(args.netlist).read_text())
        cell_pins = read_cell_pins(args.cells)
        text, cell_count = write_subckt(netlist, cell_pins, args.top, CONTROL_PINS, args.name)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"write_logic_spice: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"{args.output}: {cell_count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
