import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_MOSFET = re.compile(r"sky130_fd_pr__\w*fet\w*", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
JUNCTION = ("ad", "as", "pd", "ps")
DIODE_CURRENT_NA = 10
LINEAR_VDS = 0.05


def spice_number(text, where):
    """A plain SPICE number with an optional scale suffix; anything else is an error."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{where}: cannot read '{text}' as a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|\s;|^\$|^;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def mosfet_sizes(text, source="netlist"):
    """Map each distinct (model, W, L) of the kit MOSFETs in a netlist to the
    junction parameters of its first instance."""
    sizes = {}
    for line in logical_lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0][0] not in "xX":
            continue
        positional = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
        if not positional or not KIT_MOSFET.fullmatch(positional[-1]):
            continue
        model = positional[-1].lower()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        where = f"{source}: {words[0]}"
        for key in ("w", "l"):
            if key not in params:
                raise MeasureError(f"{where} ({model}) has no {key.upper()}")
        width = round(spice_number(params["w"], where), 6)
        length = round(spice_number(params["l"], where), 6)
        junction = {key: spice_number(params[key], where) for key in JUNCTION if key in params}
        sizes.setdefault((model, width, length), junction)
    return sizes


def size_label(size):
    model, width, length = size
    return f"{model} W {width:g} L {length:g}"


def deck_name(size):
    model, width, length = size
    short = model.split("__", 1)[-1]
    return re.sub(r"\W", "p", f"{short}_w{width:g}_l{length:g}")


def instance(name, drain, gate, bulk, size, junction):
    model, width, length = size
    extra = "".join(f" {key}={value:g}" for key, value in junction.items())
    return f"X{name} {drain} {gate} {bulk} {bulk} {model} W={width:g} L={length:g}{extra}"


def deck_text(size, junction, header):
    """A diode at a small current, a diode at half the supply and a switch in
    its linear region, all of one size, solved twice."""
    p_type = "pfet" in size[0]
    bulk = "vdd" if p_type else "0"
    if p_type:
        sources = (f"Idiode diode 0 {DIODE_CURRENT_NA}n\nVhalf half 0 {{vdd/2}}\n"
                   f"Vlinear linear 0 {{vdd-{LINEAR_VDS}}}\n")
        gate_on = "0"
    else:
        sources = (f"Idiode 0 diode {DIODE_CURRENT_NA}n\nVhalf half 0 {{vdd/2}}\n"
                   f"Vlinear linear 0 {LINEAR_VDS}\n")
        gate_on = "vdd"
    devices = "\n".join([instance("diode", "diode", "diode", bulk, size, junction),
                         instance("half", "half", "half", bulk, size, junction),
                         instance("linear", "linear", gate_on, bulk, size, junction)])

    # A bin with a negative PCLM gives NaN only out of saturation, hence the switch.
    # signoff's start-up file sets ng_nomodcheck, under which such a pfet bin still
    # solves, so the second run turns the kit's parameter check back on; reset makes
    # the check run, and destroy keeps the first run's vectors out of the second's.
    control = ("op\necho solve_begin\nprint v(diode) v(vdd)\necho solve_end\n"
               "destroy all\nunset ng_nomodcheck\nreset\n"
               "op\necho check_begin\nprint v(diode) v(vdd)\necho check_end\n")
    return (f"* devices_op {size_label(size)}\n.include {header}\n"
            f"Vdd vdd 0 {{vdd}}\n{sources}{devices}\n.control\n{control}.endc\n.end\n")


def solved_values(output, step):
    """The printed node voltages of one run, or None if it did not solve."""
    block = re.search(rf"^{step}_begin\s*$(.*?)^{step}_end\s*$", output, re.MULTILINE | re.DOTALL)
    if block is None:
        raise MeasureError(f"the {step} run never reached its end")
    values = dict(re.findall(r"^(v\(\w+\))\s*=\s*(\S+)", block[1], re.MULTILINE))
    try:
        numbers = {name: float(values[name]) for name in ("v(diode)", "v(vdd)")}
    except (KeyError, ValueError):
        return None
    return numbers if all(map(math.isfinite, numbers.values())) else None


def run_size(folder, size, junction, header):
    """Solve one size; returns (failed, the line that describes it)."""
    name = deck_name(size)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(size, junction, header))
    out_path, err_path = folder / f"{name}.out", folder / f"{name}.err"
    with out_path.open("w") as out, err_path.open("w") as err:
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err, timeout=300)

    # ngspice exits 1 whenever an op fails, so the markers tell a failed op from a broken deck
    output = out_path.read_text()
    try:
        solved = solved_values(output, "solve")
        checked = solved_values(output, "check")
    except MeasureError as error:
        raise MeasureError(f"{size_label(size)}: {error} (see {err_path})") from None

    if solved and checked:
        vgs = abs(solved["v(vdd)"] - solved["v(diode)"]) if "pfet" in size[0] else solved["v(diode)"]
        return False, f"# {size_label(size)}: solves, |VGS| {vgs * 1000:.0f} mV at {DIODE_CURRENT_NA} nA"
    if solved:
        reason = "no operating point with the kit's parameter check on"
    elif checked:
        reason = "no operating point under signoff's settings"
    else:
        reason = "no operating point, with or without the kit's parameter check"
    causes = re.findall(r"^Fatal: (.*?)\.?$", output + err_path.read_text(), re.MULTILINE)
    if causes:
        reason += f" ({'; '.join(dict.fromkeys(causes))})"
    return True, f"# {size_label(size)}: FAILED, {reason}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # SIZES OF THE BLOCKS AND OF THE SIGNED-OFF NETLIST
    sizes = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for size, junction in mosfet_sizes(path.read_text(), path.name).items():
            sizes.setdefault(size, junction)
    for size, junction in mosfet_sizes(netlist.read_text(), netlist.name).items():
        sizes.setdefault(size, junction)
    if not sizes:
        raise MeasureError("no kit MOSFET found in the blocks")

    # ONE DECK PER SIZE
    failed = []
    for size in sorted(sizes):
        broken, line = run_size(folder, size, sizes[size], header)
        print(line)
        if broken:
            failed.append(size)

    print(f"device_sizes = {len(sizes)}")
    print(f"device_sizes_failed = {len(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"devices_op bench failed: {error}", file=sys.stderr)
        sys.exit(1)
