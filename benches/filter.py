import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import measure, netlist, noise, spicelog  # noqa: E402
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
.model control_rtl d_cosim simulation="ivlng" sim_args=["{rtl}"]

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
Xfilter inp inn outp outn vtune vcm rng rngb 0 pb pc nb vdd 0 filter
Vinp sourcep 0 dc 0.9 ac 0.5
Vinn sourcen 0 dc 0.9 ac 0.5 180
Rinp sourcep inp 20k
Rinn sourcen inn 20k
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 100 {ac_start} {ac_stop}
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata filter_ac.txt hre him
alter @vinn[acphase]=0
ac dec 100 {ac_start} {ac_stop}
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata filter_cm.txt hre him
{noise}
.endc
.end
"""

# The second run integrates over the row's band for the split by device; its summary
# interval of 1 makes ngspice keep each device's total. Its last point falls a little
# short of 2 fref on the dec grid, which the shares do not feel.
NOISE = """alter @vinn[acphase]=180
noise v(outp,outn) vinp dec 20 1 {noise_stop}
setplot previous
wrdata filter_noise.txt onoise_spectrum
noise v(outp,outn) vinp dec 20 1 {noise_band} 1
print all > filter_noise_totals.txt"""


ROOT = Path(__file__).resolve().parents[1]


def run(folder, name, text):
    """Runs one deck and returns the count of shim time-reversal lines in its log."""
    return spicelog.run_deck(folder, name, text)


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
    spicelog.stage_rtl(ROOT, folder)
    reversals = run(folder, "transient", TRANSIENT.format(
        header=header, cells=cells, rtl=spicelog.RTL_NAME, fref=fref, range_level="{vdd}" if ten_k else "0",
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
    print(f"reset_cycles = {measure.reset_cycles(time, tran['v(xdut.rst_n)'], tran['v(xdut.reset)'], vdd / 2, fref):.3f}")
    fast_start = measure.first_crossing(time, tran["v(xdut.fast)"], vdd / 2, rising=True, after=released)
    fast_end = measure.first_crossing(time, tran["v(xdut.fast)"], vdd / 2, rising=False, after=fast_start)
    print(f"fast_cycles = {(fast_end - fast_start) * fref:.3f}")
    print(f"cosim_reversals = {reversals}")

    # FILTER COPY AT THE TUNED VTUNE
    noise_run = NOISE.format(noise_stop=f"{2.5 * fref:.6g}", noise_band=f"{2 * fref:.6g}") if args.noise else ""
    small_signal = SMALL_SIGNAL.format(
        header=header, cells=cells, vtune=f"{vtune:.6g}", rng="{vdd}" if ten_k else "0",
        rngb="0" if ten_k else "{vdd}", ac_start=f"{fref / 1000:.6g}", ac_stop=f"{fref * 20:.6g}", noise=noise_run)
    run(folder, "small_signal", small_signal)
    ac = measure.read_table(folder / "filter_ac.txt", ["frequency", "hre", "him"])
    freq = ac["frequency"]
    differential = ac["hre"] + 1j * ac["him"]
    for name, value in measure.cutoff_figures(freq, differential, fref, prototype).items():
        print(f"{name} = {value:.{2 if name.endswith('_hz') else 4}f}")
    print(f"dc_gain_db = {20 * math.log10(abs(differential[0])):.4f}")
    common = measure.read_table(folder / "filter_cm.txt", ["frequency", "hre", "him"])
    if not np.allclose(common["frequency"], freq):
        raise measure.MeasureError("common-mode sweep differs from the differential one")
    # 0.5 V per side in both runs: 1 V differential, 0.5 V common mode
    common_gain = 2 * (common["hre"] + 1j * common["him"])
    print(f"cmrr_db = {measure.cmrr_db(freq, differential, common_gain, fref):.2f}")
    if args.noise:
        spectrum = measure.read_table(folder / "filter_noise.txt", ["frequency", "onoise_spectrum"])
        print(f"noise_uv = {measure.integrated_noise_uv(spectrum['frequency'], spectrum['onoise_spectrum'], 1.0, 2 * fref):.2f}")

        # NOISE BY DEVICE GROUP
        devices = noise.device_totals(noise.read_totals(folder / "filter_noise_totals.txt"))
        types = netlist.instance_types(Path(cells).read_text() + "\n" + small_signal)
        groups, sections = noise.shares_pct(devices, types)
        for name, share in {**groups, **sections}.items():
            print(f"noise_share_{name}_pct = {share:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
