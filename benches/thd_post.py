import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import measure  # noqa: E402

NAMES = ["time", "v(outp)", "v(outn)", "v(xdut.vtune)", "v(xdut.rst_n)", "v(xdut.reset)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fundamental", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--fref", type=float, required=True)
    parser.add_argument("--enable", type=float, required=True, help="time at which EN rises, in s")
    parser.add_argument("--after", type=int, required=True, help="reference cycles from EN to the THD window")
    parser.add_argument("--spur", type=int, nargs=2, required=True, help="tone-free window, reference cycles from EN")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    tran = measure.read_table(folder / "thd_tran.txt", NAMES, axis="time")
    time = tran["time"]
    output = tran["v(outp)"] - tran["v(outn)"]
    print(f"reset_cycles = {measure.reset_cycles(time, tran['v(xdut.rst_n)'], tran['v(xdut.reset)'], vdd / 2, args.fref):.3f}")

    # TONE AFTER LOCK
    start = args.enable + args.after / args.fref
    stop = start + args.periods / args.fundamental
    amplitude = measure.tone_amplitude(time, output, args.fundamental, start, stop)
    print(f"thd_db = {measure.thd_db(time, output, args.fundamental, start, stop):.2f}")
    for order, level in measure.harmonics_dbc(time, output, args.fundamental, start, stop, (2, 3, 4, 5)).items():
        print(f"thd_h{order}_dbc = {level:.2f}")
    print(f"output_vpp = {2 * amplitude:.4f}")
    vtune = measure.cycle_averages(time, tran["v(xdut.vtune)"], start, args.fref, int(round((stop - start) * args.fref)))
    print(f"vtune_v = {vtune.mean():.5f}")
    print(f"vtune_window_change_pct = {(vtune.max() - vtune.min()) / vtune.mean() * 100:.3f}")

    # REF SPUR BEFORE THE TONE
    spur_start, spur_stop = (args.enable + cycle / args.fref for cycle in args.spur)
    leak = measure.tone_amplitude(time, output, args.fundamental, spur_start, spur_stop)
    if leak > 1e-3 * amplitude:
        raise measure.MeasureError(f"the tone is present in the REF spur window ({leak:.3g} V), so the spur is not alone")
    spur = measure.tone_amplitude(time, output, args.fref, spur_start, spur_stop)
    print(f"ref_spur_dbc = {20 * np.log10(max(spur, 1e-300) / amplitude):.2f}")
    print(f"ref_spur_uv = {spur * 1e6:.4g}")
    # A symmetric schematic keeps REF off the differential output; the common-mode
    # part is what mismatch turns into a differential spur.
    common = (tran["v(outp)"] + tran["v(outn)"]) / 2
    print(f"ref_spur_common_mode_uv = {measure.tone_amplitude(time, common, args.fref, spur_start, spur_stop) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
