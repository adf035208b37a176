import shutil
import subprocess
from pathlib import Path

from .measure import MeasureError

# The Icarus shim of d_cosim prints this when ngspice rejects a time point and steps
# back across a time that the Verilog has already reached. The Verilog state changes
# only at its clock and reset edges, which the shim still sees in order, so the run
# goes on right. These lines are counted, and the benches check the sequence that the
# RTL produced (RESET must fall).
SHIM_REVERSAL = ("error: time reversal", "icarus shim vpi")

# A file that ngspice, the shim or vvp could not read, wherever the line sits in the log
UNOPENED = ("unable to open", "could not open", "cannot open", "can't open", "could not be opened",
            "couldn't open", "failed to open", "no such file")

# d_cosim warns so when the RTL it was given has no ports, as when vvp could not read it
COSIM_EMPTY = "mismatched xspice/co-simulator"

RTL_NAME = "control_cosim.vvp"


def check_log(text, returncode=0, label="ngspice run"):
    """Count of shim time-reversal lines; any other error, or a file that could not be
    opened, fails the run."""
    lines = text.splitlines()
    unopened = [line for line in lines if any(part in line.lower() for part in UNOPENED)]
    if unopened:
        raise MeasureError(f"{label}: a file could not be opened: {unopened[0].strip()}")
    empty = [line for line in lines if COSIM_EMPTY in line.lower()]
    if empty:
        raise MeasureError(f"{label}: the co-simulated RTL has no ports: {empty[0].strip()}")
    errors = [line for line in lines if line.strip().lower().startswith("error")]
    reversals = [line for line in errors if all(part in line.lower() for part in SHIM_REVERSAL)]
    others = [line for line in errors if line not in reversals]
    if returncode != 0 or others:
        raise MeasureError(f"{label}: exit status {returncode}, {others[:3]}")
    return len(reversals)


def stage_rtl(root, folder):
    """Copy the compiled sequencer RTL into the run folder under a lowercase name.

    ngspice lowercases the .model line, so the decks name the RTL by this relative
    path, which survives a clone under a folder with capital letters."""
    source = Path(root) / "build" / "logic" / RTL_NAME
    if not source.is_file():
        raise MeasureError(f"{source}: missing, run make logic")
    target = Path(folder) / RTL_NAME
    shutil.copyfile(source, target)
    return target


def run_deck(folder, name, text):
    """Write and run one deck in the run folder; returns the shim reversal count."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return check_log(log.read_text(errors="replace"), result.returncode, f"{deck} (see {log})")
