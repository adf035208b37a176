"""Figures of a filter bench from the data files that its deck wrote."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import measure  # noqa: E402
from tarlin.prototype import default as default_prototype  # noqa: E402

WINDOW_CYCLES = 16


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fref", type=float, required=True)
    parser.add_argument("--enable", type=float, required=True, help="time at which EN rises, s")
    parser.add_argument("--noise", action="store_true")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    prototype = default_prototype()
    fref = args.fref

    # TONES AND SETTLING
    tran = measure.read_table(folder / "filter_tran.txt",
                              ["time", "v(xdut.vtune)", "v(outp)", "v(outn)", "v(sourcep)", "v(sourcen)", "i(vdd)"])
    time = tran["time"]
    stop = args.enable + 96 / fref
    start = stop - WINDOW_CYCLES / fref
    output = tran["v(outp)"] - tran["v(outn)"]
    source = tran["v(sourcep)"] - tran["v(sourcen)"]
    gains = {}
    for name, ratio in (("low", 0.25), ("high", 2.0)):
        tone = ratio * fref
        gains[name] = 20 * math.log10(measure.tone_amplitude(time, output, tone, start, stop)
                                      / measure.tone_amplitude(time, source, tone, start, stop))
    print(f"gain_low_db = {gains['low']:.4f}")
    print(f"gain_high_db = {gains['high']:.4f}")
    print(f"tone_error_db = {measure.tone_error_db(gains['low'], gains['high'], prototype):.4f}")
    print(f"settle_cycles = {measure.settle_cycles(time, tran['v(xdut.vtune)'], args.enable, fref, cycles=96)}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"power_uw = {measure.mean_power_uw(time, tran['i(vdd)'], vdd, start, stop):.3f}")

    # FREQUENCY RESPONSE OF THE COPY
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
    # the deck drives 0.5 V per side in both runs: differential input 1 V, common-mode input 0.5 V
    print(f"cmrr_db = {measure.cmrr_db(freq, differential, 2 * (common['hre'] + 1j * common['him']), fref):.2f}")

    # NOISE OF THE COPY
    if args.noise:
        noise = measure.read_table(folder / "filter_noise.txt", ["frequency", "onoise_spectrum"])
        print(f"noise_uv = {measure.integrated_noise_uv(noise['frequency'], noise['onoise_spectrum'], 1.0, 2 * fref):.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
