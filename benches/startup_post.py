import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import measure  # noqa: E402

RAMP = 100e-6
NODES = {
    "a1": ("v(xdut.xfilter.xbiquad1.ap)", "v(xdut.xfilter.xbiquad1.an)"),
    "b1": ("v(xdut.xfilter.b1p)", "v(xdut.xfilter.b1n)"),
    "a2": ("v(xdut.xfilter.xbiquad2.ap)", "v(xdut.xfilter.xbiquad2.an)"),
    "b2": ("v(xdut.xfilter.b2p)", "v(xdut.xfilter.b2n)"),
    "replica": ("v(xdut.xtune.outp)", "v(xdut.xtune.outn)"),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fref", type=float, required=True)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = (["time", "v(xdut.vtune)", "v(xdut.vcm)", "v(xdut.rst_n)", "v(xdut.reset)"]
             + [net for pair in NODES.values() for net in pair])
    tran = measure.read_table(folder / "startup_tran.txt", names, axis="time")
    time = tran["time"]
    print(f"reset_cycles = {measure.reset_cycles(time, tran['v(xdut.rst_n)'], tran['v(xdut.reset)'], vdd / 2, args.fref):.3f}")
    print(f"vtune_ramp_end_v = {np.interp(RAMP, time, tran['v(xdut.vtune)']):.4f}")
    print(f"settle_cycles = {measure.settle_cycles(time, tran['v(xdut.vtune)'], 0.0, args.fref)}")

    stop = time[-1]
    start = stop - 1 / args.fref
    reference = measure.cycle_averages(time, tran["v(xdut.vcm)"], start, args.fref, 1)[0]
    errors = {}
    for name, (positive, negative) in NODES.items():
        common = (tran[positive] + tran[negative]) / 2
        errors[name] = (measure.cycle_averages(time, common, start, args.fref, 1)[0] - reference) * 1e3
        print(f"cm_error_{name}_mv = {errors[name]:.2f}")
    print(f"cm_error_mv = {abs(measure.worst_magnitude(errors)[1]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
