#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import measure  # noqa: E402
from tarlin.prototype import default as default_prototype  # noqa: E402

RANGES = (("10 kHz", 10000.0), ("1 kHz", 1000.0))
ENABLE = 20e-6


def response(folder):
    ac = measure.read_table(folder / "filter_ac.txt", ["frequency", "hre", "him"])
    return ac["frequency"], ac["hre"] + 1j * ac["him"]


def spans(cycles, level):
    high = np.asarray(level) > 0.5
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts = [cycles[0]] if high[0] else []
    stops = []
    for edge in edges:
        (stops if high[edge] else starts).append(cycles[edge + 1])
    if high[-1]:
        stops.append(cycles[-1])
    return list(zip(starts, stops))


# RESET and FAST from the 10 kHz run; the sequence counts the same cycles in both ranges.
def shade_phases(axis, cycles, reset, fast, vdd):
    reset_spans = spans(cycles, np.asarray(reset) / vdd)
    fast_spans = spans(cycles, np.asarray(fast) / vdd)
    for start, stop in reset_spans:
        axis.axvspan(max(start, 0), stop, color="0.85", linewidth=0)
    for start, stop in fast_spans:
        axis.axvspan(start, stop, color="0.93", linewidth=0)
    last = max([stop for _, stop in reset_spans + fast_spans], default=0)
    labels = [("RESET", reset_spans), ("FAST", fast_spans)]
    for text, found in labels:
        if found:
            start, stop = found[0]
            axis.text((max(start, 0) + stop) / 2, 0.02, text, transform=axis.get_xaxis_transform(), ha="center",
                      fontsize=7)
    axis.text((last + 48) / 2, 0.02, "tracking", transform=axis.get_xaxis_transform(), ha="center", fontsize=7)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("ten_k", type=Path)
    parser.add_argument("one_k", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    prototype = default_prototype()
    folders = (args.ten_k, args.one_k)
    note = "schematic, tt"

    # MAGNITUDE AND GROUP DELAY
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for (label, fref), folder in zip(RANGES, folders):
        freq, h = response(folder)
        top.semilogx(freq / fref, 20 * np.log10(np.abs(h)), label=f"{label} range")
        delay = measure.group_delay(freq, h)
        bottom.semilogx(freq / fref, delay / delay[0], label=f"{label} range")
    ratio = np.logspace(-2, np.log10(20), 400)
    top.semilogx(ratio, prototype.gain_db(ratio), "k--", linewidth=0.8, label="prototype")
    bottom.semilogx(ratio, prototype.group_delay(ratio) / prototype.group_delay(1e-4), "k--", linewidth=0.8,
                    label="prototype")
    top.set_ylim(-60, 5)
    top.set_ylabel("gain (dB)")
    bottom.set_ylim(0.8, 1.1)
    bottom.set_ylabel("group delay / DC value")
    bottom.set_xlabel("f / f_ref")
    top.legend(fontsize=8)
    top.set_title(f"Differential response ({note})", fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out / "response.png", dpi=90)

    # TUNING FROM EN
    figure, axis = plt.subplots(figsize=(6, 3))
    for index, ((label, fref), folder) in enumerate(zip(RANGES, folders)):
        tran = measure.read_table(folder / "filter_tran.txt", ["time", "v(xdut.vtune)", "v(xdut.reset)", "v(xdut.fast)"])
        cycles = (tran["time"] - ENABLE) * fref
        axis.plot(cycles, tran["v(xdut.vtune)"], linewidth=0.8, label=f"{label} range")
        if index == 0:
            shade_phases(axis, cycles, tran["v(xdut.reset)"], tran["v(xdut.fast)"], vdd=float(np.max(tran["v(xdut.reset)"])))
    axis.set_xlim(-1, 48)
    axis.set_xlabel("reference cycles from EN")
    axis.set_ylabel("VTUNE (V)")
    axis.set_title(f"Tuning from EN ({note})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out / "tuning.png", dpi=90)

    # NOISE
    noise_file = args.ten_k / "filter_noise.txt"
    spectrum = measure.read_table(noise_file, ["frequency", "onoise_spectrum"])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.loglog(spectrum["frequency"], spectrum["onoise_spectrum"] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title(f"Differential output noise, 10 kHz range ({note})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out / "noise.png", dpi=90)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
