import math
import re
from pathlib import Path

from .measure import MeasureError

GROUPS = ("m1", "amp_mirror", "amp_pair", "amp_tail", "source", "cascode", "zero", "replica", "cmfb", "switch",
          "buffer", "bias", "other")
SECTIONS = {"biquad_1": "biquad1", "biquad_2": "biquad2"}

# UNIT CELL DEVICES BY INSTANCE NAME
CELL_DEVICES = (
    ("xm1", "m1"),
    ("xm2", "cascode"),
    ("xmc", "cascode"),
    ("xma", "amp_pair"),
    ("xmb", "amp_pair"),
    ("xml", "amp_mirror"),
    ("xmo", "amp_mirror"),
    ("xmt", "amp_tail"),
    ("xms", "source"),
    ("xmz", "zero"),
)

# BLOCKS COUNTED WHOLE
BLOCKS = {"cm_control_core": "replica", "cm_detector": "cmfb", "buffer": "buffer", "bias": "bias"}


def read_totals(path):
    """name = value lines of ngspice's print all on an integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: unparsed value in '{line.strip()}'") from None
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total")
    return values


def device_totals(values, tolerance=0.005):
    """RMS output noise of each device, its parts (flicker, channel, resistances) left out.

    A part is named by its device's name and a suffix, so an entry that extends another
    entry's name is a part. The devices must add in power to onoise_total."""
    names = [name for name in values if name.startswith(("onoise_total.", "onoise_total_"))]
    known = set(names)
    devices = {}
    for name in names:
        parts = re.split(r"[._]", name)
        prefixes = {name[: len(".".join(parts[:k]))] for k in range(1, len(parts))}
        if not any(prefix in known for prefix in prefixes):
            if not math.isfinite(values[name]) or values[name] < 0:
                raise MeasureError(f"noise total of {name} is {values[name]}")
            devices[name] = values[name]
    if not devices:
        raise MeasureError("no device noise totals")
    total = values["onoise_total"]
    power = sum(value**2 for value in devices.values())
    if total <= 0 or abs(math.sqrt(power) / total - 1) > tolerance:
        raise MeasureError(f"device noise adds to {math.sqrt(power):.4g} V, onoise_total is {total:.4g} V")
    return devices


def instance_path(device):
    """Instance names from the top level down to the kit device's own X instance."""
    if device.startswith("onoise_total."):
        words = device.split(".")[1:]
        # m.<path>.m<model>: the device letter, the X path, the model's device inside
        return words[1:-1] if len(words) > 2 else words
    return [device[len("onoise_total_"):]]


def classify(path, types):
    """Device group and biquad of one device from its instance path."""
    chain, current = [], None
    for instance in path:
        called = types.get(current, {}).get(instance)
        if called is None:
            break
        chain.append(called)
        current = called
    section = next((SECTIONS[kind] for kind in chain if kind in SECTIONS), None)
    if len(chain) != len(path):
        return "other", section
    leaf = path[-1]
    for kind in reversed(chain[:-1]):
        if kind == "gm_cell":
            return next((group for prefix, group in CELL_DEVICES if leaf.startswith(prefix)), "other"), section
        if kind in BLOCKS:
            return BLOCKS[kind], section
        if kind in SECTIONS:
            return ("switch" if leaf.startswith("xs") else "other"), section
    return "other", section


def shares_pct(devices, types):
    """Share of output noise power by device group and by biquad, in percent."""
    total = sum(value**2 for value in devices.values())
    if total <= 0:
        raise MeasureError("no output noise")
    groups = dict.fromkeys(GROUPS, 0.0)
    sections = dict.fromkeys(SECTIONS.values(), 0.0)
    for device, value in devices.items():
        group, section = classify(instance_path(device), types)
        groups[group] += value**2 / total * 100
        if section:
            sections[section] += value**2 / total * 100
    return groups, sections
