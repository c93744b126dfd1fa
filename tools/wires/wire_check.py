#!/usr/bin/env python3
"""Estimated wire loads of the block netlists"""

import re
import sys
from pathlib import Path

SUPPLIES = {"vdd", "vdda", "vss", "0"}
LEAST_FF = 0.15
ESTIMATE = re.compile(r"^\{([0-9]*\.?[0-9]+)f\*wscale\}$")
TWO_NODES = "cdlrvi"
FOUR_NODES = "mn"


class CheckError(Exception):
    pass


# Join continuation lines and drop comments, keeping each statement's first line number
def statements(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"can't read {path}: {error}")
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("$", 1)[0].strip().lower()
        if number == 1 or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CheckError(f"{path}:{number}: a continuation with no line before it")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((number, line.split()))
    return joined


# Read every subcircuit: its ports, the nets that its devices use and its wire loads
def read_subcircuits(path):
    subcircuits = []
    current = None
    for number, tokens in statements(path):
        word = tokens[0]
        if word == ".subckt":
            if current:
                raise CheckError(f"{path}:{number}: .subckt inside {current['name']}")
            if len(tokens) < 2:
                raise CheckError(f"{path}:{number}: .subckt with no name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = {"name": tokens[1], "file": path, "ports": set(ports), "nets": {}, "loads": []}
        elif word == ".ends":
            if not current:
                raise CheckError(f"{path}:{number}: .ends with no .subckt")
            subcircuits.append(current)
            current = None
        elif word.startswith("."):
            continue
        elif current is None:
            raise CheckError(f"{path}:{number}: device {word} outside a subcircuit")
        else:
            read_device(path, number, tokens, current)
    if current:
        raise CheckError(f"{path}: {current['name']} has no .ends")
    return subcircuits


def read_device(path, number, tokens, subcircuit):
    kind = tokens[0][0]
    if kind in TWO_NODES:
        count = 2
    elif kind in FOUR_NODES:
        count = 4
    elif kind == "x":
        count = len([token for token in tokens[1:] if "=" not in token]) - 1
    else:
        raise CheckError(f"{path}:{number}: unknown device {tokens[0]}")
    if count < 1 or len(tokens) < count + 2:
        raise CheckError(f"{path}:{number}: {tokens[0]} has too few fields")
    nodes = tokens[1:1 + count]

    # A capacitor that scales with wscale is an estimated wire load
    if kind == "c" and "wscale" in tokens[3]:
        match = ESTIMATE.match(tokens[3])
        if not match:
            raise CheckError(f"{path}:{number}: wire load {tokens[0]} is '{tokens[3]}', not {{N f*wscale}}")
        if nodes[1] not in ("vss", "0"):
            raise CheckError(f"{path}:{number}: wire load {tokens[0]} goes to {nodes[1]}, not to vss")
        subcircuit["loads"].append((nodes[0], tokens[0], float(match.group(1)), number))
        return
    for node in nodes:
        subcircuit["nets"].setdefault(node, number)


# Check every subcircuit's nets against its wire loads
def check(subcircuit):
    problems = []
    where = f"{subcircuit['file']}: {subcircuit['name']}"
    loaded = {}
    for net, name, value, number in subcircuit["loads"]:
        loaded.setdefault(net, []).append(name)
        if value < LEAST_FF:
            problems.append(f"{where}: wire load {name} on {net} is {value:g} fF, under the {LEAST_FF:g} fF of a local net")
        if net not in subcircuit["nets"]:
            problems.append(f"{where}: wire load {name} sits on {net}, which no device uses (line {number})")
    for net in sorted(subcircuit["nets"]):
        if net in SUPPLIES or net in subcircuit["ports"]:
            continue
        names = loaded.get(net, [])
        if not names:
            problems.append(f"{where}: no wire load on {net} (first used on line {subcircuit['nets'][net]})")
        elif len(names) > 1:
            problems.append(f"{where}: {len(names)} wire loads on {net} ({', '.join(names)})")
    return problems


def main():
    if len(sys.argv) < 2:
        print("usage: wire_check.py NETLIST...", file=sys.stderr)
        return 2
    try:
        subcircuits = [subcircuit for path in sys.argv[1:] for subcircuit in read_subcircuits(path)]
    except CheckError as error:
        print(f"wire_check: error: {error}", file=sys.stderr)
        return 1
    if not subcircuits:
        print("wire_check: error: no subcircuit in " + " ".join(sys.argv[1:]), file=sys.stderr)
        return 1

    problems = [problem for subcircuit in subcircuits for problem in check(subcircuit)]
    nets = sum(len([net for net in s["nets"] if net not in SUPPLIES and net not in s["ports"]]) for s in subcircuits)
    loads = sum(len(s["loads"]) for s in subcircuits)
    print(f"wire_check: {len(subcircuits)} subcircuits, {nets} inner nets, {loads} wire loads")
    for problem in problems:
        print(f"wire_check: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
