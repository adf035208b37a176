#!/usr/bin/env python3

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "crossings" / "tarlin_crossings.toml"

HEADER = """Crossings
=========

This file is written by ``scripts/crossings_table.py`` from the run of
``make crossings`` named below. Do not edit it by hand.

Each block's shortest bench ran once, on the schematic, at the crossings of
the operating ranges that the sign-off corners leave out, one ``signoff sim``
a corner. The slow and cold crossing (ss, 0 C, 1.7 V) is the sign-off corner
``ss_cold`` itself, so CI covers it. Rows that read mismatch samples were not
run here, and rows that set their own supply and temperature are left out of
the table. Each row's verdict at a corner is the one that ``signoff sim``
printed for it.

"""

ROW_LINE = re.compile(r"^row (\w+), (.+?) on the \w+: .*?\((.+?)\) at \S+?(?: \w+=[^\s;]+)*(;.*)?$")
UNMEASURED_LINE = re.compile(r"^row (\w+), not measured: (.*)$")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def configuration():
    chain, path = [], CONFIG
    while path is not None:
        data = load(path)
        chain.append(data)
        path = ROOT / data["include"] if "include" in data else None
    corners = {corner["name"]: corner for data in chain for corner in data.get("corner", [])}
    specs = {spec["name"]: spec for data in chain for spec in data.get("spec", [])}
    return corners, specs


# What signoff sim printed for one corner: its verdict on each row, and runs without figures.
def read_log(path, benches, corner):
    verdicts, failures, unread = {}, [], []
    for line in path.read_text().splitlines():
        if line.startswith("row "):
            match, unmeasured = ROW_LINE.match(line), UNMEASURED_LINE.match(line)
            if match:
                verdicts[match.group(1)] = (match.group(2), match.group(3))
            elif unmeasured:
                failures.append(f"``{unmeasured.group(1)}`` at ``{corner}``: not measured")
            else:
                unread.append(line)
            continue
        head, _, body = line.partition(": ")
        words = head.split()
        if len(words) == 2 and words[0] in benches and words[1] == corner and "=" not in body:
            failures.append(f"``{words[0]}`` at ``{corner}``: {body.strip()}")
    return verdicts, failures, unread


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(float(record["value"]))
    return values


def bench_figures(folder):
    figures = {}
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line.strip())
                if match:
                    figures.setdefault(match.group(1), float(match.group(2)))
    return figures


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder with CORNER.log and CORNER/ of each corner's signoff sim")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the values, for the text")
    parser.add_argument("--benches", required=True, help="the benches that ran, with commas")
    parser.add_argument("--corners", required=True, help="the corners that ran, with commas")
    args = parser.parse_args()

    corners, specs = configuration()
    benches = args.benches.split(",")
    names = args.corners.split(",")
    rows = [name for name, spec in specs.items()
            if spec["figure"].split(".")[0] in benches and "samples" not in spec and "at" not in spec]

    verdicts, values, failures, unread = {}, {}, [], []
    for name in names:
        log, table = args.runs / f"{name}.log", args.runs / name / "spec" / "values.csv"
        if not log.exists() or not table.exists():
            failures.append(f"``{name}``: no log or no values.csv")
            continue
        corner_verdicts, corner_failures, corner_unread = read_log(log, benches, name)
        failures += corner_failures
        unread += corner_unread
        for row, verdict in corner_verdicts.items():
            verdicts[(row, name)] = verdict
        for row, found in read_values(table).items():
            values[(row, name)] = found

    lines = [HEADER, f"Run: {args.run}.", "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Corner")
    lines.append("     - Process, supply, temperature, passives")
    for name in names:
        corner = corners[name]
        lines.append(f"   * - ``{name}``")
        lines.append(f"     - {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
                     f"res and cap {corner.get('res', 'typical')}")
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - ``{name}``" for name in names]

    misses, absent = [], []
    for row in rows:
        stretch = specs[row].get("stretch")
        limits = {verdicts[key][1] for key in verdicts if key[0] == row}
        lines += [f"   * - ``{row}``" + (" (stretch)" if stretch else ""),
                  f"     - {' / '.join(sorted(limits)) or 'not printed'}"]
        for name in names:
            if (row, name) not in verdicts or (row, name) not in values:
                absent.append(f"``{row}`` at ``{name}``")
                lines.append("     - not printed")
                continue
            status, limit = verdicts[(row, name)]
            text = span(values[(row, name)])
            if status.startswith("met"):
                lines.append(f"     - {text}")
            else:
                lines.append(f"     - {text} ({status})")
                if not stretch:
                    misses.append(f"``{row}`` at ``{name}``: {text} against {limit} ({status})")

    # Benches that no row reads show what they printed.
    judged = {specs[row]["figure"].split(".")[0] for row in rows}
    for bench in benches:
        if bench in judged:
            continue
        printed = {name: bench_figures(args.runs / name / "spec" / bench / name) for name in names}
        keys = sorted({key for figures in printed.values() for key in figures})
        lines += ["", f"``{bench}`` has no row. Its run printed:", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure"]
        lines += [f"     - ``{name}``" for name in names]
        for key in keys:
            lines.append(f"   * - ``{key}``")
            lines += [f"     - {printed[name][key]:.4g}" if key in printed[name] else "     - not printed"
                      for name in names]
        if not keys:
            absent.append(f"every figure of ``{bench}``")

    lines += ["", "Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    lines += ["", "Runs that failed", "----------------", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    lines += ["", "Figures not printed", "-------------------", ""]
    lines += [f"- {item}" for item in absent] or ["None."]
    args.output.write_text("\n".join(lines) + "\n")
    for line in unread:
        print(f"crossings: unread line: {line}", file=sys.stderr)
    print(f"crossing_misses = {len(misses)}")
    print(f"crossing_figures_absent = {len(absent)}")
    print(f"crossing_runs_failed = {len(failures)}")
    print(f"crossing_lines_unread = {len(unread)}")
    return 1 if failures or absent or unread else 0


if __name__ == "__main__":
    sys.exit(main())
