"""Whole-filter bench: tuning from EN on the whole circuit, then AC, common mode
and noise of a bias and filter copy held at the tuned VTUNE."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import measure  # noqa: E402
from tarlin.prototype import default as default_prototype  # noqa: E402

ENABLE = 20e-6
CYCLES = 48
WINDOW_CYCLES = 8
STEPS_PER_CYCLE = 12

TRANSIENT = """* Tarlin whole filter tuned from EN
.include {header}
.include {cells}
.param fref={fref} rangev={range_level}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {{vdd}}
Ibias 0 ibias 100n
Vref refsource 0 dc 0.9 sin(0.9 0.1 {{fref}})
Rref refsource ref 10k
Ven ensource 0 pwl(0 0 {enable} 0 {enable_top} {{vdd}})
Ren ensource en 1k
Vrange rangesource 0 {{rangev}}
Rrange rangesource range 1k

* TWO TONES, fc/4 AND 2 fc
Vlowp sourcep midp dc 0 sin(0 0.05 {{fref/4}})
Vhighp midp 0 dc 0.9 sin(0.9 0.05 {{2*fref}})
Vlown sourcen midn dc 0 sin(0 -0.05 {{fref/4}})
Vhighn midn 0 dc 0.9 sin(0.9 -0.05 {{2*fref}})
Rinp sourcep inp 20k
Rinn sourcen inn 20k

* SEQUENCER RTL
.model control_rtl d_cosim simulation="ivlng" sim_args=["{root}/build/logic/control_cosim.vvp"]

Xdut inp inn outp outn ref ibias range en ready vdd 0 tarlin
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(xdut.vtune) v(outp) v(outn) v(sourcep) v(sourcen) i(vdd) v(xdut.rst_n) v(xdut.reset) v(xdut.fast)
option klu
tran {step} {stop} 0 {step}
wrdata filter_tran.txt v(xdut.vtune) v(outp) v(outn) v(sourcep) v(sourcen) i(vdd) v(xdut.rst_n) v(xdut.reset) v(xdut.fast)
.endc
.end
"""

SMALL_SIGNAL = """* Tarlin filter copy at the tuned VTUNE
.include {header}
.include {cells}

Vdd vdd 0 {{vdd}}
Ibias 0 ibias 100n
Vtune vtune 0 {vtune}
Vrng rng 0 {rng}
Vrngb rngb 0 {rngb}
Xbias ibias vdd vtune vcm rstn pb pc nb vdd 0 bias
Xfilter inp inn outp outn vtune vcm rng rngb pb pc nb vdd 0 filter
Vinp sourcep 0 dc 0.9 ac 0.5
Vinn sourcen 0 dc 0.9 ac 0.5 180
Rinp sourcep inp 20k
Rinn sourcen inn 20k
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 40 {ac_start} {ac_stop}
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata filter_ac.txt hre him
alter @vinn[acphase]=0
ac dec 40 {ac_start} {ac_stop}
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata filter_cm.txt hre him
{noise}
.endc
.end
"""

NOISE = """alter @vinn[acphase]=180
noise v(outp,outn) vinp dec 20 1 {noise_stop}
setplot previous
wrdata filter_noise.txt onoise_spectrum"""


ROOT = Path(__file__).resolve().parents[1]

# The Icarus shim of d_cosim prints this when ngspice rejects a time point and steps
# back across a time that the Verilog has already reached. The Verilog state changes
# only at its clock and reset edges, which the shim still sees in order, so the run
# goes on right; the bench counts these lines and checks the sequence it produced
# (reset_cycles and fast_cycles). Any other error line fails the run.
SHIM_REVERSAL = ("error: time reversal", "icarus shim vpi")


def run(folder, name, text):
    """Runs one deck and returns the count of shim time-reversal lines in its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if line.lower().startswith("error")]
    reversals = [line for line in errors if all(part in line.lower() for part in SHIM_REVERSAL)]
    others = [line for line in errors if line not in reversals]
    if result.returncode != 0 or others:
        raise measure.MeasureError(f"ngspice failed on {deck}: {others[:3]} (see {log})")
    return len(reversals)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fref", type=float, required=True)
    parser.add_argument("--noise", action="store_true")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = args.fref
    ten_k = fref > 3000
    prototype = default_prototype()

    # TUNING FROM EN
    stop = ENABLE + CYCLES / fref
    reversals = run(folder, "transient", TRANSIENT.format(
        header=header, cells=cells, root=ROOT, fref=fref, range_level="{vdd}" if ten_k else "0",
        enable=f"{ENABLE:.6g}", enable_top=f"{ENABLE + 100e-9:.6g}",
        step=f"{1 / (fref * STEPS_PER_CYCLE):.6g}", stop=f"{stop:.6g}"))
    tran = measure.read_table(folder / "filter_tran.txt",
                              ["time", "v(xdut.vtune)", "v(outp)", "v(outn)", "v(sourcep)", "v(sourcen)", "i(vdd)",
                               "v(xdut.rst_n)", "v(xdut.reset)", "v(xdut.fast)"], axis="time")
    time = tran["time"]
    start = stop - WINDOW_CYCLES / fref
    output = tran["v(outp)"] - tran["v(outn)"]
    source = tran["v(sourcep)"] - tran["v(sourcen)"]
    gains = {}
    for name, ratio in (("low", 0.25), ("high", 2.0)):
        tone = ratio * fref
        gains[name] = 20 * math.log10(measure.tone_amplitude(time, output, tone, start, stop)
                                      / measure.tone_amplitude(time, source, tone, start, stop))
    vtune = float(measure.cycle_averages(time, tran["v(xdut.vtune)"], stop - 1 / fref, fref, 1)[0])
    print(f"vtune_v = {vtune:.5f}")
    print(f"gain_low_db = {gains['low']:.4f}")
    print(f"gain_high_db = {gains['high']:.4f}")
    print(f"tone_error_db = {measure.tone_error_db(gains['low'], gains['high'], prototype):.4f}")
    print(f"settle_cycles = {measure.settle_cycles(time, tran['v(xdut.vtune)'], ENABLE, fref, cycles=CYCLES)}")
    print(f"power_uw = {measure.mean_power_uw(time, tran['i(vdd)'], vdd, start, stop):.3f}")
    released = measure.first_crossing(time, tran["v(xdut.rst_n)"], vdd / 2, rising=True)
    reset_end = measure.first_crossing(time, tran["v(xdut.reset)"], vdd / 2, rising=False, after=released)
    print(f"reset_cycles = {(reset_end - released) * fref:.3f}")
    fast_start = measure.first_crossing(time, tran["v(xdut.fast)"], vdd / 2, rising=True, after=released)
    fast_end = measure.first_crossing(time, tran["v(xdut.fast)"], vdd / 2, rising=False, after=fast_start)
    print(f"fast_cycles = {(fast_end - fast_start) * fref:.3f}")
    print(f"cosim_reversals = {reversals}")

    # FILTER COPY AT THE TUNED VTUNE
    noise = NOISE.format(noise_stop=f"{2.5 * fref:.6g}") if args.noise else ""
    run(folder, "small_signal", SMALL_SIGNAL.format(
        header=header, cells=cells, vtune=f"{vtune:.6g}", rng="{vdd}" if ten_k else "0",
        rngb="0" if ten_k else "{vdd}", ac_start=f"{fref / 1000:.6g}", ac_stop=f"{fref * 20:.6g}", noise=noise))
    ac = measure.read_table(folder / "filter_ac.txt", ["frequency", "hre", "him"])
    freq = ac["frequency"]
    differential = ac["hre"] + 1j * ac["him"]
    # The row takes the -3 dB point. The phase crossing is printed beside it,
    # because extra poles from the buffer and wiring show there first.
    cutoff = measure.cutoff_from_magnitude(freq, differential)
    print(f"cutoff_hz = {cutoff:.2f}")
    print(f"cutoff_error_pct = {(cutoff / fref - 1) * 100:.3f}")
    print(f"cutoff_phase_hz = {measure.cutoff_from_phase(freq, differential, prototype):.2f}")
    print(f"dc_gain_db = {20 * math.log10(abs(differential[0])):.4f}")
    print(f"mag_error_db = {measure.magnitude_error_db(freq, differential, cutoff, prototype):.4f}")
    print(f"gd_var_pct = {measure.group_delay_spread_pct(freq, differential, cutoff):.3f}")
    common = measure.read_table(folder / "filter_cm.txt", ["frequency", "hre", "him"])
    if not np.allclose(common["frequency"], freq):
        raise measure.MeasureError("common-mode sweep differs from the differential one")
    # 0.5 V per side in both runs: 1 V differential, 0.5 V common mode
    common_gain = 2 * (common["hre"] + 1j * common["him"])
    print(f"cmrr_db = {measure.cmrr_db(freq, differential, common_gain, fref):.2f}")
    if args.noise:
        spectrum = measure.read_table(folder / "filter_noise.txt", ["frequency", "onoise_spectrum"])
        print(f"noise_uv = {measure.integrated_noise_uv(spectrum['frequency'], spectrum['onoise_spectrum'], 1.0, 2 * fref):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
