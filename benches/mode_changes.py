import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import measure, spicelog  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 10000.0
FREF_LOW = 1000.0
ENABLE = 20e-6
CYCLES = 48
STEP = 1 / (12 * FREF)
LIMIT = 40
COMMON_MODE_LIMIT = 20.0
PARALLEL = 4

COUPLED = ("xdut.xtune.replica_in", "xdut.xtune.clock_in", "xdut.xtune.sense_p", "xdut.xtune.sense_n",
           "xdut.xtune.sense_ref")
REPLICA = ("xdut.xtune.outp", "xdut.xtune.outn")
B_NODES = ("xdut.xfilter.b1p", "xdut.xfilter.b1n", "xdut.xfilter.b2p", "xdut.xfilter.b2n")
A_NODES = ("xdut.xfilter.xbiquad1.ap", "xdut.xfilter.xbiquad1.an", "xdut.xfilter.xbiquad2.ap",
           "xdut.xfilter.xbiquad2.an")
SAVED = ("xdut.vtune", "xdut.rst_n", "xdut.reset", "xdut.vcm") + B_NODES + A_NODES

DECK = """* Tarlin mode change, {name}
.include {header}
.include {cells}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {{vdd}}
Ibias 0 ibias 100n
{ref}
Rref refsource ref 10k
Ven ensource 0 {enable}
Ren ensource en 1k
Vrange rangesource 0 {range}
Rrange rangesource range 1k
Vinp inp 0 0.9
Vinn inn 0 0.9
Rinp inp inpad 20k
Rinn inn inpad_n 20k

* SEQUENCER RTL
.model control_rtl d_cosim simulation="ivlng" sim_args=["{rtl}"]

Xdut inpad inpad_n outp outn ref ibias range en ready vdd 0 tarlin
Cloadp outp 0 2p
Cloadn outn 0 2p
{initial}
.control
set wr_singlescale
set wr_vecnames
save {saved}
option klu
tran {step} {stop} 0 {step}
wrdata mode_{name}.txt {saved}
.endc
.end
"""


def sine(phase_deg=0.0):
    return f"Vref refsource 0 dc 0.9 sin(0.9 0.1 {FREF:g} 0 0 {phase_deg:g})"


def enable_at(*edges):
    """EN from 0, toggled at each time in edges, with 100 ns edges."""
    points, level = ["0 0"], 0
    for edge in edges:
        points.append(f"{edge:.6g} {'{vdd}' if level else 0}")
        level = 1 - level
        points.append(f"{edge + 100e-9:.6g} {'{vdd}' if level else 0}")
    return f"pwl({' '.join(points)})"


def run(folder, name, ref, enable, stop, range_level="{vdd}", initial=""):
    saved = " ".join(f"v({node})" for node in SAVED)
    text = DECK.format(name=name, header=os.environ["SIGNOFF_HEADER"], cells=os.environ["SIGNOFF_NETLIST"], ref=ref,
                       enable=enable, range=range_level, rtl=spicelog.RTL_NAME, initial=initial, saved=saved,
                       step=f"{STEP:.6g}", stop=f"{stop:.6g}")
    spicelog.run_deck(folder, f"mode_{name}", text)
    return measure.read_table(folder / f"mode_{name}.txt", ["time"] + [f"v({node})" for node in SAVED], axis="time")


def quiescent(folder):
    """Node voltages before EN, to displace from."""
    saved = " ".join(f"v({node})" for node in COUPLED + REPLICA + B_NODES)
    text = DECK.format(name="quiescent", header=os.environ["SIGNOFF_HEADER"], cells=os.environ["SIGNOFF_NETLIST"],
                       ref=sine(), enable="0", range="{vdd}", rtl=spicelog.RTL_NAME, initial="", saved=saved,
                       step="1u", stop=f"{ENABLE * 0.75:.6g}")
    spicelog.run_deck(folder, "mode_quiescent", text)
    names = [f"v({node})" for node in COUPLED + REPLICA + B_NODES]
    table = measure.read_table(folder / "mode_quiescent.txt", ["time"] + names, axis="time")
    return {name[2:-1]: float(table[name][-1]) for name in names}


def initial(values, shifts):
    return ".ic " + " ".join(f"v({node})={values[node] + shift:.6g}" for node, shift in shifts.items())


def relock(table, start, frequency, vdd):
    time = table["time"]
    cycles = int((time[-1] - start) * frequency + 1e-9)
    return {
        "relock_cycles": measure.settle_cycles(time, table["v(xdut.vtune)"], start, frequency, cycles=cycles),
        "vtune_v": float(measure.cycle_averages(time, table["v(xdut.vtune)"], time[-1] - 1 / frequency, frequency, 1)[0]),
        "reset_cycles": measure.reset_cycles(time, table["v(xdut.rst_n)"], table["v(xdut.reset)"], vdd / 2, FREF),
    }


# Common mode of each node pair at the end of the run against VCM, in mV.
def common_mode_error_mv(table, frequency, nodes):
    time = table["time"]
    reference = measure.cycle_averages(time, table["v(xdut.vcm)"], time[-1] - 1 / frequency, frequency, 1)[0]
    errors = {}
    for k in range(0, len(nodes), 2):
        common = (table[f"v({nodes[k]})"] + table[f"v({nodes[k + 1]})"]) / 2
        errors[nodes[k]] = (measure.cycle_averages(time, common, time[-1] - 1 / frequency, frequency, 1)[0] - reference) * 1e3
    return abs(measure.worst_magnitude(errors)[1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    spicelog.stage_rtl(ROOT, folder)
    values = quiescent(folder)
    stop = ENABLE + CYCLES / FREF
    cases = {}

    # FROM EN AT FOUR REF PHASES
    for phase in (0, 90, 180, 270):
        cases[f"phase_{phase}"] = dict(ref=sine(phase), enable=enable_at(ENABLE), stop=stop)

    # DISPLACED COUPLED NODES AND C_REP
    for sign, label in ((1, "plus"), (-1, "minus")):
        cases[f"coupled_{label}"] = dict(ref=sine(), enable=enable_at(ENABLE), stop=stop,
                                         initial=initial(values, {node: sign * 0.3 for node in COUPLED}))
    cases["c_rep_200mv"] = dict(ref=sine(), enable=enable_at(ENABLE), stop=stop,
                                initial=initial(values, {REPLICA[0]: 0.1, REPLICA[1]: -0.1}))

    # DISPLACED B NODES, EN TOGGLED
    # EN falls after 5 cycles and rises again 5 cycles later; re-lock counts from there.
    toggle = (ENABLE, ENABLE + 5 / FREF, ENABLE + 10 / FREF)
    for sign, label in ((1, "plus"), (-1, "minus")):
        cases[f"b_nodes_{label}"] = dict(ref=sine(), enable=enable_at(*toggle), stop=toggle[-1] + CYCLES / FREF,
                                         initial=initial(values, {node: sign * 0.3 for node in B_NODES}))

    # RANGE CHANGE WHILE TRACKING
    # REF moves to 1 kHz with continuous phase when RANGE falls, 30 cycles after EN.
    change = ENABLE + 30 / FREF
    ref = (f"Bref refsource 0 V = 0.9 + 0.1 * sin(2 * pi * ({FREF:g} * min(time, {change:.6g})"
           f" + {FREF_LOW:g} * max(time - {change:.6g}, 0)))")
    cases["range_to_1k"] = dict(ref=ref, enable=enable_at(ENABLE), stop=change + CYCLES / FREF_LOW,
                                range_level=f"pwl(0 {{vdd}} {change:.6g} {{vdd}} {change + 100e-9:.6g} 0)")

    with ThreadPoolExecutor(PARALLEL) as pool:
        tables = dict(zip(cases, pool.map(lambda name: run(folder, name, **cases[name]), cases)))

    worst, worst_common_mode = 0, 0.0
    for name, table in tables.items():
        if name == "range_to_1k":
            figures = relock(table, change, FREF_LOW, vdd)
            frequency = FREF_LOW
        elif name.startswith("b_nodes"):
            # RESET is counted from the second rise of EN.
            kept = table["time"] >= toggle[-1]
            figures = relock({key: value[kept] for key, value in table.items()}, toggle[-1], FREF, vdd)
            frequency = FREF
        else:
            figures = relock(table, ENABLE, FREF, vdd)
            frequency = FREF
        figures["b_node_cm_error_mv"] = common_mode_error_mv(table, frequency, B_NODES)
        figures["a_node_cm_error_mv"] = common_mode_error_mv(table, frequency, A_NODES)
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.5g}")
        worst = max(worst, figures["relock_cycles"])
        worst_common_mode = max(worst_common_mode, figures["b_node_cm_error_mv"])
    print(f"relock_cycles_worst = {worst}")
    print(f"b_node_cm_error_worst_mv = {worst_common_mode:.5g}")
    failed = False
    if worst > LIMIT:
        print(f"mode changes: a case took {worst} cycles to re-lock, over {LIMIT}", file=sys.stderr)
        failed = True
    if worst_common_mode > COMMON_MODE_LIMIT:
        print(f"mode changes: a node B common mode ended {worst_common_mode:.1f} mV from VCM, over "
              f"{COMMON_MODE_LIMIT:g}", file=sys.stderr)
        failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"mode changes failed: {error}", file=sys.stderr)
        sys.exit(1)
