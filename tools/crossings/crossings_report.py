#!/usr/bin/env python3
"""Block benches at the crossings of the corners' ranges"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lib"))
from signoff_values import (ReportError, at_corner, limit_text, margin_text, read_rows, read_values,  # noqa: E402
                            relative, worst)

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
RUN_FIGURES = {"cpu_s", "cpu_tree_s", "wall_s"}


# Read the figures that one bench run printed, every value under its name
def read_printed(log_path):
    figures = {}
    try:
        lines = Path(log_path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ReportError(f"can't read {log_path}: {error}")
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{log_path}:{number}: '{match.group(2)}' is not a number")
        if not math.isfinite(value):
            raise ReportError(f"{log_path}:{number}: {match.group(1)} is not a finite number")
        figures.setdefault(match.group(1), []).append(value)
    return figures


# Find a bench's run folder in a signoff output folder
# A crossing's run has one folder a bench; the sign-off run has one a corner.
def bench_log(run, bench, corner=None):
    folder = Path(run) / "spec" / bench
    if corner:
        log = folder / corner / "command.log"
        return log if log.is_file() else None
    logs = sorted(folder.glob("*/command.log"))
    if len(logs) > 1:
        raise ReportError(f"{folder}: {len(logs)} runs, expected one")
    return logs[0] if logs else None


def number_text(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossings of the corners' ranges")
    parser.add_argument("--config", required=True)
    parser.add_argument("--benches", required=True, help="benches that every crossing ran, with commas")
    parser.add_argument("--base", required=True, help="signoff output folder of the run at the corners")
    parser.add_argument("--base-name", required=True, help="the run that made --base")
    parser.add_argument("--name", required=True, help="the run that made the crossings")
    parser.add_argument("--crossing", nargs=4, action="append", required=True,
                        metavar=("NAME", "CORNER", "POINTS", "RUN"), help="a crossing and its signoff output folder")
    arguments = parser.parse_args()

    rows = [row for row in read_rows(arguments.config)
            if row["bench"] in arguments.benches.split(",") and not row["stretch"]]
    if not rows:
        raise ReportError("no row of the benches " + arguments.benches)
    base = read_values(Path(arguments.base) / "spec" / "values.csv")
    crossings = []
    for name, corner, points, run in arguments.crossing:
        crossings.append((name, corner, points, run, read_values(Path(run) / "spec" / "values.csv")))

    # Pair each row with each crossing and the corner that the crossing moves
    row_lines = []
    missing = []
    for row in rows:
        for name, corner, points, run, values in crossings:
            figures = at_corner(values, row["name"], corner)
            here = at_corner(base, row["name"], corner)
            at_base = f"{worst(row, here):.4g}" if here else "not run there"
            if not figures:
                missing.append(f"{row['name']} at {name}")
                row_lines.append(f"| {row['name']} | {name} | {limit_text(row)} | not measured |  | {at_base} | no |")
                continue
            figure = worst(row, figures)
            met = "yes" if relative(row, figure) >= 0 else "no"
            row_lines.append(f"| {row['name']} | {name} | {limit_text(row)} | {figure:.4g} | "
                             f"{margin_text(row, figure)} | {at_base} | {met} |")

    # Gather the other figures that each bench printed
    figure_lines = []
    judged = {(row["bench"], row["figure"]) for row in rows}
    for bench in arguments.benches.split(","):
        printed = {name: read_printed(log) for name, _, _, run, _ in crossings if (log := bench_log(run, bench))}
        names = sorted({figure for figures in printed.values() for figure in figures} - RUN_FIGURES)
        for figure in names:
            if (bench, figure) in judged:
                continue
            for name, corner, _, _, _ in crossings:
                if figure not in printed.get(name, {}):
                    continue
                log = bench_log(arguments.base, bench, corner)
                here = read_printed(log).get(figure) if log else None
                figure_lines.append(f"| {bench} | {figure} | {name} | {number_text(printed[name][figure])} | "
                                    f"{number_text(here) if here else 'not run there'} |")

    # Write the document
    print("# Crossings")
    print()
    print("Generated by tools/crossings/crossings_report.py from `make crossings`; do not edit by hand.")
    print()
    print(f"Each block's bench ran once at every crossing below ({arguments.name}), on the schematic with the "
          f"estimated wire loads. A crossing keeps its corner's process and moves one or more of the corner's other "
          f"settings to the far end of its range. The column \"At the corner\" gives the same figure at the corner "
          f"itself, from {arguments.base_name}.")
    print()
    print("| Crossing | Corner | Moved to |")
    print("|---|---|---|")
    for name, corner, points, _, _ in crossings:
        print(f"| {name} | {corner} | {points.replace(' ', ', ')} |")
    print()
    print("## Rows")
    print()
    print("The margin is a share of the limit, or in the row's unit where the limit is 0. A row that the "
          "specification sets at one corner is also run at the crossings of the other.")
    print()
    print("| Row | Crossing | Limit | Figure | Margin | At the corner | Met |")
    print("|---|---|---|---|---|---|---|")
    for line in row_lines:
        print(line)
    print()
    print("## Other figures")
    print()
    print("| Bench | Figure | Crossing | Value | At the corner |")
    print("|---|---|---|---|---|")
    for line in figure_lines:
        print(line)
    if missing:
        raise ReportError("not measured: " + ", ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"crossings_report: error: {error}", file=sys.stderr)
        sys.exit(1)
