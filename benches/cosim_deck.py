import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from filter import ROOT, run  # noqa: E402
from tarlin import measure, spicelog  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="plain ngspice deck with its title line")
    parser.add_argument("post", nargs=argparse.REMAINDER, help="post-processing command after --")
    args = parser.parse_args()
    post = args.post[1:] if args.post[:1] == ["--"] else args.post
    folder = Path(os.environ["SIGNOFF_DIR"])

    # DECK
    # The shim's time-reversal lines would void the run as a plain deck, so the
    # deck is assembled and run here with the whole-filter bench's rule for them.
    title, _, body = (ROOT / args.deck).read_text().partition("\n")
    text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      body])
    spicelog.stage_rtl(ROOT, folder)
    reversals = run(folder, "run", text)
    print(f"cosim_reversals = {reversals}")

    # POST-PROCESSING
    if post:
        result = subprocess.run(post, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        print(result.stdout, end="")
        if result.returncode != 0:
            raise measure.MeasureError(f"{' '.join(post)} exited with {result.returncode}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"cosim deck failed: {error}", file=sys.stderr)
        sys.exit(1)
