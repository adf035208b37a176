"""THD of the differential output over whole periods at the end of the run."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fundamental", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tran = measure.read_table(folder / "thd_tran.txt", ["time", "v(outp)", "v(outn)", "v(xdut.vtune)"], axis="time")
    stop = tran["time"][-1]
    start = stop - args.periods / args.fundamental
    output = tran["v(outp)"] - tran["v(outn)"]
    print(f"thd_db = {measure.thd_db(tran['time'], output, args.fundamental, start, stop):.2f}")
    amplitude = measure.tone_amplitude(tran["time"], output, args.fundamental, start, stop)
    print(f"output_vpp = {2 * amplitude:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
