#!/usr/bin/env python3
# LASMA wire-load margins plot
# Writes doc/wires_margins.png from the margins table of make wires (build/signoff/wires/margins.txt).
# usage: wires_plot.py MARGINS_TABLE OUT_PNG
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_margins(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                sys.exit(f"error: {path}:{number}: expected 'row corner margin_1x margin_2x'")
            rows.append((f"{fields[0]} {fields[1]}", float(fields[2]), float(fields[3])))
    if not rows:
        sys.exit(f"error: no rows in {path}")
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: wires_plot.py MARGINS_TABLE OUT_PNG")
    rows = read_margins(sys.argv[1])

    # Plot the relative margins only; rows with a zero limit carry theirs in their own unit
    labels = [label for label, single, double in rows]
    positions = range(len(rows))
    figure, axis = plt.subplots(figsize=(7, 0.22 * len(rows) + 1.2))
    axis.barh([p + 0.2 for p in positions], [min(single, 2) for _, single, _ in rows], height=0.4, label="1x wire loads")
    axis.barh([p - 0.2 for p in positions], [min(double, 2) for _, _, double in rows], height=0.4, label="2x wire loads")
    axis.axvline(0, color="black", linewidth=0.8)
    axis.set_yticks(list(positions))
    axis.set_yticklabels(labels, fontsize=6)
    axis.set_xlabel("margin to the limit, share of the limit (clipped at 2; zero limits in the row's unit)")
    axis.legend(fontsize=7, loc="lower right")
    axis.invert_yaxis()
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()
