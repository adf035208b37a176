import re

from .measure import MeasureError


def subcircuits(text):
    """Map each subcircuit name to its lines, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if keyword == ".ends":
                current = None
    return blocks


def _is_mosfet(words):
    return words[0][0] in "xX" and any(re.search(r"__[np]fet_", w.lower()) for w in words[1:])


def break_gate_net(lines, net, name):
    """Copy a subcircuit, moving every MOSFET gate on `net` to a new net
    `net`_load, and bring both nets out as the two last ports."""
    load = f"{net}_load"
    header = lines[0].split()
    ports = [w for w in header[2:] if "=" not in w]
    params = [w for w in header[2:] if "=" in w]
    out = [" ".join([".subckt", name, *ports, net, load, *params])]
    moved = 0
    for line in lines[1:]:
        words = line.split()
        if words and _is_mosfet(words) and words[2].lower() == net.lower():
            words[2] = load
            line = " ".join(words)
            moved += 1
        out.append(line)
    if moved == 0:
        raise MeasureError(f"no MOSFET gate on net {net} in {lines[0].split()[1]}")
    out[-1] = f".ends {name}"
    return "\n".join(out) + "\n"


def rename_instance_net(lines, net, name, instance_pattern):
    """Copy a subcircuit, moving `net` to `net`_load on the instances whose
    name matches instance_pattern, and bring both nets out as ports."""
    load = f"{net}_load"
    header = lines[0].split()
    ports = [w for w in header[2:] if "=" not in w]
    params = [w for w in header[2:] if "=" in w]
    out = [" ".join([".subckt", name, *ports, net, load, *params])]
    moved = 0
    for line in lines[1:]:
        words = line.split()
        if words and re.fullmatch(instance_pattern, words[0], flags=re.IGNORECASE):
            words = [load if (0 < i and w.lower() == net.lower() and "=" not in w) else w for i, w in enumerate(words)]
            line = " ".join(words)
            moved += 1
        out.append(line)
    if moved == 0:
        raise MeasureError(f"no instance matching {instance_pattern} in {lines[0].split()[1]}")
    out[-1] = f".ends {name}"
    return "\n".join(out) + "\n"


def retarget_instance(lines, name, instance_pattern, subckt, extra_nets):
    """Copy a subcircuit, pointing the matching instance at another subcircuit
    that has extra ports, and bring those nets out as ports of the copy."""
    header = lines[0].split()
    ports = [w for w in header[2:] if "=" not in w]
    params = [w for w in header[2:] if "=" in w]
    out = [" ".join([".subckt", name, *ports, *extra_nets, *params])]
    moved = 0
    for line in lines[1:]:
        words = line.split()
        if words and re.fullmatch(instance_pattern, words[0], flags=re.IGNORECASE):
            nets = [w for w in words[1:] if "=" not in w]
            values = [w for w in words[1:] if "=" in w]
            line = " ".join([words[0], *nets[:-1], *extra_nets, subckt, *values])
            moved += 1
        out.append(line)
    if moved != 1:
        raise MeasureError(f"{moved} instances match {instance_pattern} in {lines[0].split()[1]}, not one")
    out[-1] = f".ends {name}"
    return "\n".join(out) + "\n"


def instance_types(text):
    """Map each subcircuit name (None for the top level) to its X instances and the
    subcircuit that each one calls, all in lower case."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    types, current = {None: {}}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            types.setdefault(current, {})
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x":
            end = words.index("$") if "$" in words else len(words)
            nets = [w for w in words[1:end] if "=" not in w]
            if nets:
                types[current][keyword] = nets[-1].lower()
    return types
