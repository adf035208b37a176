import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import fit, measure, spicelog  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 10000.0
TONE = 2000.0
# REF at 10 kHz lands on the fifth harmonic of the tone
REF_HARMONIC = 5
AMPLITUDES_VPP = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2)
THD_LIMIT_DB = -40.0
SETTLE_PERIODS = 4
THD_PERIODS = 4
SPECTRUM_PERIODS = 64
LOCK_TIME = 4e-3
STEPS_PER_PERIOD = 400

DECK = """* Tarlin Verilog-A model, {title}
{cards}

{vtune}
Vinp sourcep 0 dc 0.9 sin(0.9 {amplitude} {tone})
Vinn sourcen 0 dc 0.9 sin(0.9 -{amplitude} {tone})
Rinp sourcep inp 20k
Rinn sourcen inn 20k
Nbiquad1 inp inn b1p b1n vtune biquad_1
Nbiquad2 b1p b1n b2p b2n vtune biquad_2
Nbuffer b2p b2n outp outn buffer
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} {save_from} {step}
let vout = v(outp)-v(outn)
wrdata {name}.txt vout
.endc
.end
"""

# The model's own loop drives VTUNE, so that its ripple at f_ref reaches the filter.
LOOP = """Vref ref 0 dc 0.9 sin(0.9 0.1 {fref})
Ntune ref vtune tune
Cvtune vtune 0 1f"""


def fitted_model(run_folder):
    """The model cards and tuned VTUNE that the model bench used at this corner."""
    deck = Path(run_folder) / "model.sp"
    if not deck.is_file():
        raise measure.MeasureError(f"{deck}: missing, run the model bench at this corner first")
    text = deck.read_text()
    cards = [line for line in text.splitlines() if line.startswith(".model ")]
    match = re.search(r"^Vtune vtune 0 (\S+)$", text, re.MULTILINE)
    if len(cards) != 4 or match is None:
        raise measure.MeasureError(f"{deck}: no model cards or VTUNE")
    return "\n".join(cards), float(match[1])


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    spicelog.check_log(log.read_text(errors="replace"), result.returncode, str(deck))
    return measure.read_table(folder / f"{name}.txt", ["time", "vout"], axis="time")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--model-run", help="the model bench's run folder at this corner")
    args = parser.parse_args()
    folder = ROOT / "build" / "model_records" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((ROOT / "build" / "model").glob("*.osdi"))
    if len(osdi) != 3:
        raise measure.MeasureError("build/model: compiled model missing, run make model")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    run_folder = args.model_run or ROOT / "build" / "signoff" / "tarlin.sim.model" / "spec" / "model" / args.corner
    cards, vtune = fitted_model(run_folder)
    period = 1 / TONE
    step = f"{period / STEPS_PER_PERIOD:.6g}"

    # THD AGAINST AMPLITUDE, VTUNE HELD
    thd = []
    rows = []
    for vpp in AMPLITUDES_VPP:
        start = SETTLE_PERIODS * period
        stop = start + THD_PERIODS * period
        name = f"thd_{int(round(vpp * 1000))}mvpp"
        table = run(folder, name, DECK.format(
            title=f"THD at {vpp * 1000:.0f} mVpp", cards=cards, vtune=f"Vtune vtune 0 {vtune:.6g}", amplitude=vpp / 4,
            tone=TONE, step=step, save_from=f"{start - period / 8:.6g}", stop=f"{stop:.6g}", name=name))
        value = measure.thd_db(table["time"], table["vout"], TONE, start, stop)
        thd.append(value)
        rows.append((args.corner, vpp, value))
        print(f"model_thd_{int(round(vpp * 1000))}mvpp_db = {value:.2f}")
    amplitude = fit.amplitude_at_level(AMPLITUDES_VPP, thd, THD_LIMIT_DB)
    if amplitude is None:
        print("model THD stays below -40 dB over the sweep, so no amplitude is given")
    else:
        print(f"model_vpp_at_thd_40db = {amplitude:.3f}")
    with (folder / "thd.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vpp", "thd_db"])
        writer.writerows(rows)

    # LONG SPECTRUM WITH THE LOOP RUNNING
    start = LOCK_TIME
    stop = start + SPECTRUM_PERIODS * period
    table = run(folder, "spectrum", DECK.format(
        title="64-period spectrum at 400 mVpp with the tuning loop", cards=cards, vtune=LOOP.format(fref=FREF),
        amplitude=0.1, tone=TONE, step=step, save_from=f"{start - period / 8:.6g}", stop=f"{stop:.6g}",
        name="spectrum"))
    points = 1 << int(math.ceil(math.log2(SPECTRUM_PERIODS * 64)))
    levels = measure.harmonics_dbc(table["time"], table["vout"], TONE, start, stop, (2, 3, REF_HARMONIC), points=points)
    print(f"model_spectrum_thd_db = {measure.thd_db(table['time'], table['vout'], TONE, start, stop, points=points):.2f}")
    print(f"model_h3_dbc = {levels[3]:.2f}")
    print(f"model_ref_spur_dbc = {levels[REF_HARMONIC]:.2f}")
    grid = start + (stop - start) * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, table["time"], table["vout"])))
    frequency = np.arange(spectrum.size) / (stop - start)
    with (folder / "spectrum.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "level_dbc"])
        reference = spectrum[SPECTRUM_PERIODS]
        for f, level in zip(frequency, spectrum):
            writer.writerow([f"{f:.3f}", f"{20 * math.log10(max(level, 1e-300) / reference):.2f}"])


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
