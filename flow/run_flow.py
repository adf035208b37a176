import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CORNERS = ("slow", "fast")
STEP_DIR = Path("sky130hd/control/base")


def fail(message):
    sys.exit(f"flow: {message}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} is not a number: {text!r}")
    # OpenSTA reports an unconstrained check as about 1e30.
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{what} is unconstrained or unread: {text!r}")
    return value


def make(work, log, *targets):
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2",
        *targets,
    ]
    with open(log, "a") as out:
        out.write("$ " + " ".join(command) + "\n")
        out.flush()
        result = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        fail(f"{' '.join(targets)} stopped with status {result.returncode}, see {log}")


def violations(work):
    metrics_file = work / "logs" / STEP_DIR / "5_2_route.json"
    route_log = work / "logs" / STEP_DIR / "5_2_route.log"
    try:
        metrics = json.loads(metrics_file.read_text())
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"route metrics unread: {error}")

    # The log's last count must agree, to avoid reading a stale or partial JSON.
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text())
    if not counts:
        fail(f"no violation count in {route_log}")
    if int(counts[-1]) != drc:
        fail(f"route log counts {counts[-1]} violations, its metrics {drc}")
    return int(drc) + int(antenna)


def slacks(work, log):
    report = work / "corner_slack.txt"
    report.unlink(missing_ok=True)
    os.environ["SLACK_REPORT"] = str(report)
    make(work, log, "run", f"RUN_SCRIPT={FLOW / 'corner_slack.tcl'}",
         "RUN_LOG_NAME_STEM=7_corner_slack")
    if not report.exists():
        fail(f"{report} was not written")

    found = {}
    for line in report.read_text().splitlines():
        corner, check, value = line.split()
        found[corner, check] = number(value, f"{check} slack at {corner}")
    missing = [f"{c} {k}" for c in CORNERS for k in ("setup", "hold") if (c, k) not in found]
    if missing:
        fail(f"no slack for {', '.join(missing)}")
    return found


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    log.unlink(missing_ok=True)

    # Stale results would let make skip steps after a change to the RTL or the SDC.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    make(work, log, "finish")
    count = violations(work)
    found = slacks(work, log)

    print(f"violations = {count}")
    for corner in CORNERS:
        print(f"# {corner} corner")
        print(f"setup_slack_ns = {found[corner, 'setup']:.3f}")
        print(f"hold_slack_ns = {found[corner, 'hold']:.3f}")


if __name__ == "__main__":
    main()
