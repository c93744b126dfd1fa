#!/usr/bin/env python3
"""Wire-load margins of the sign-off rows"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path


class ReportError(Exception):
    pass


# Read the rows and their limits
# The configuration includes the locked limits, and the project's own rows follow in the configuration itself.
def read_rows(config_path):
    try:
        with open(config_path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"can't read {config_path}: {error}")

    # Included paths are relative to the project's root, where the report runs
    rows = read_rows(data["include"]) if data.get("include") else []
    seen = {row["name"] for row in rows}
    for spec in data.get("spec", []):
        name = spec.get("name")
        if not name or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise ReportError(f"{config_path}: a [[spec]] row without a name, figure or limit")
        if name in seen:
            raise ReportError(f"{config_path}: row {name} given twice")
        seen.add(name)
        rows.append({
            "name": name,
            "bench": spec["figure"].split(".")[0],
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "corners": spec.get("corners"),
            "stretch": spec.get("stretch", False),
        })
    return rows


# Read a run's values, every value printed under a row at a corner
def read_values(values_path):
    values = {}
    try:
        with open(values_path, newline="") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header is None or header[:3] != ["row", "where", "value"]:
                raise ReportError(f"{values_path}: no 'row,where,value' header")
            for number, fields in enumerate(reader, start=2):
                if len(fields) < 3:
                    raise ReportError(f"{values_path}:{number}: expected row, where and value")
                try:
                    value = float(fields[2])
                except ValueError:
                    raise ReportError(f"{values_path}:{number}: '{fields[2]}' is not a number")
                if not math.isfinite(value):
                    raise ReportError(f"{values_path}:{number}: {fields[0]} at {fields[1]} is not a finite number")
                # signoff sim names a point of --at after the corner ("tt wscale=2.0")
                where = fields[1].split()
                if not where:
                    raise ReportError(f"{values_path}:{number}: no corner for {fields[0]}")
                values.setdefault((fields[0], where[0]), []).append(value)
    except OSError as error:
        raise ReportError(f"can't read {values_path}: {error}")
    return values


# Margin of one value against the row's limits, as a share of the limit, or in the row's unit at a zero limit
# The worst of several values is the one with the least margin.
def margin(row, value):
    margins = []
    if row["max"] is not None:
        margins.append((row["max"] - value, row["max"]))
    if row["min"] is not None:
        margins.append((value - row["min"], row["min"]))
    return min(margins, key=lambda item: item[0] / abs(item[1]) if item[1] else item[0])


def worst(row, values):
    return min(values, key=lambda value: relative(row, value))


def relative(row, value):
    room, limit = margin(row, value)
    return room / abs(limit) if limit else room


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def margin_text(row, value):
    room, limit = margin(row, value)
    if limit:
        return f"{100 * room / abs(limit):.1f}%"
    return f"{room:g} {row['unit']}".strip()


def main():
    parser = argparse.ArgumentParser(description="wire-load margins of the sign-off rows")
    parser.add_argument("--config", required=True)
    parser.add_argument("--single", required=True, help="values.csv of the run at the estimated wire loads")
    parser.add_argument("--single-name", required=True, help="the run that made --single")
    parser.add_argument("--double", required=True, help="values.csv of the run with every wire load doubled")
    parser.add_argument("--double-name", required=True, help="the run that made --double")
    parser.add_argument("--benches", required=True, help="benches that the doubled run ran, with commas")
    parser.add_argument("--table", help="also write 'row corner margin_1x margin_2x' lines here")
    arguments = parser.parse_args()

    rows = read_rows(arguments.config)
    single = read_values(arguments.single)
    double = read_values(arguments.double)
    benches = [bench for bench in arguments.benches.split(",") if bench]
    corners = ["tt", "ss", "ff"]

    # Pair each row and corner
    lines = []
    table = []
    missing = []
    for row in rows:
        if row["bench"] not in benches or row["stretch"]:
            continue
        for corner in row["corners"] or corners:
            one = single.get((row["name"], corner))
            two = double.get((row["name"], corner))
            if not one or not two:
                missing.append(f"{row['name']} at {corner} ({'1x' if not one else '2x'})")
                continue
            a, b = worst(row, one), worst(row, two)
            holds = "yes" if relative(row, b) >= 0 else "no"
            lines.append(f"| {row['name']} | {corner} | {limit_text(row)} | {a:.4g} | {margin_text(row, a)} | "
                         f"{b:.4g} | {margin_text(row, b)} | {holds} |")
            table.append(f"{row['name']} {corner} {relative(row, a):.6g} {relative(row, b):.6g}")
    if missing:
        raise ReportError("no figure for " + ", ".join(missing))
    if not lines:
        raise ReportError("no row of the benches " + arguments.benches)

    # Write the document
    print("# Wire loads doubled")
    print()
    print("Generated by tools/wires/wires_report.py from `make wires`; do not edit by hand.")
    print()
    print(f"Each row's worst figure at a corner with the estimated wire loads (1x, {arguments.single_name}) and with "
          f"every estimated wire load doubled (wscale = 2, {arguments.double_name}), both on the schematic, and the "
          "margin to the specification's limit as a share of the limit, or in the row's unit where the limit is 0.")
    print()
    print("| Row | Corner | Limit | 1x | Margin 1x | 2x | Margin 2x | Holds at 2x |")
    print("|---|---|---|---|---|---|---|---|")
    for line in lines:
        print(line)
    if arguments.table:
        Path(arguments.table).write_text("\n".join(table) + "\n")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"wires_report: error: {error}", file=sys.stderr)
        sys.exit(1)
