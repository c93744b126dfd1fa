"""Sign-off rows and run values for the project's reports"""

import csv
import math
import re
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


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
            "figure": spec["figure"].partition(".")[2],
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "corners": spec.get("corners"),
            "stretch": spec.get("stretch", False),
        })
    return rows


# Read a run's values, every value printed under a row at a corner
# The key's second part is the whole place that signoff names, the corner and any point of --at ("ss temp=-40.0").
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
                if not fields[1].split():
                    raise ReportError(f"{values_path}:{number}: no corner for {fields[0]}")
                values.setdefault((fields[0], " ".join(fields[1].split())), []).append(value)
    except OSError as error:
        raise ReportError(f"can't read {values_path}: {error}")
    return values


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


# Values of a row at one corner, whatever point of --at the run was at
def at_corner(values, row, corner):
    found = []
    for (name, where), numbers in values.items():
        if name == row and where.split()[0] == corner:
            found.extend(numbers)
    return found


# Margin of one value against the row's limits, as a share of the limit, or in the row's unit at a zero limit
# The worst of several values is the one with the least margin.
def margin(row, value):
    margins = []
    if row["max"] is not None:
        margins.append((row["max"] - value, row["max"]))
    if row["min"] is not None:
        margins.append((value - row["min"], row["min"]))
    return min(margins, key=lambda item: item[0] / abs(item[1]) if item[1] else item[0])


def relative(row, value):
    room, limit = margin(row, value)
    return room / abs(limit) if limit else room


def worst(row, values):
    return min(values, key=lambda value: relative(row, value))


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
