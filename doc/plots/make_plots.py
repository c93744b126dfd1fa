#!/usr/bin/env python3
# LASMA plots
# Writes the PNG plots of doc/ from a dco bench table and a loop bench run folder.
# usage: make_plots.py DCO_TABLE LOOP_RUN_FOLDER OUT_FOLDER CORNER
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_rows(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#") or not fields[0].lstrip("-").replace(".", "").isdigit():
                continue
            rows.append([float(value) for value in fields])
    if not rows:
        sys.exit(f"error: no rows in {path}")
    return rows


def tuning_curves(table, out, corner):
    rows = read_rows(table)
    figure, (coarse_axis, middle_axis) = plt.subplots(1, 2, figsize=(8, 3.2))

    # plot coarse band edges
    low = sorted((r[0], r[3] / 1e9) for r in rows if r[1] == 63 and r[2] == 63)
    high = sorted((r[0], r[3] / 1e9) for r in rows if r[1] == 0 and r[2] == 0)
    coarse_axis.plot([c for c, _ in high], [f for _, f in high], label="middle, fine at 0")
    coarse_axis.plot([c for c, _ in low], [f for _, f in low], label="middle, fine at 63")
    for limit in (2.3, 3.7):
        coarse_axis.axhline(limit, color="gray", linewidth=0.6, linestyle="--")
    coarse_axis.set_xlabel("coarse code")
    coarse_axis.set_ylabel("frequency (GHz)")
    coarse_axis.legend(fontsize=7)
    coarse_axis.set_title(f"coarse bands, {corner}", fontsize=9)

    # plot middle fine spans at the coarse code near 3.5 GHz
    coarse_near = max(set(r[0] for r in rows), key=lambda c: sum(1 for r in rows if r[0] == c))
    spans = sorted((r[1], r[3] / 1e9) for r in rows if r[0] == coarse_near and r[2] in (0, 63))
    for middle in sorted(set(m for m, _ in spans)):
        values = [f for m, f in spans if m == middle]
        middle_axis.plot([middle, middle], [min(values), max(values)], color="C0", linewidth=2)
    middle_axis.set_xlabel(f"middle code (coarse {int(coarse_near)})")
    middle_axis.set_ylabel("fine span (GHz)")
    middle_axis.set_title("fine spans over the middle bank", fontsize=9)
    figure.tight_layout()
    figure.savefig(f"{out}/dco_tuning_{corner}.png", dpi=90)


def lock_transient(folder, out, corner):
    log = read_rows(f"{folder}/lasma_logic_log.txt")
    times = [(r[0] - log[0][0]) / 1000 for r in log]
    errors = [r[1] - (r[0] - 4000) for r in log]
    fine = [r[10] for r in log]
    figure, (error_axis, fine_axis) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)

    # plot phase error and fine code per reference cycle
    error_axis.plot(times, errors, marker="o")
    error_axis.set_ylabel("fb - ref (ps)")
    error_axis.set_title(f"transistor loop from a 2-code phase step, {corner}", fontsize=9)
    fine_axis.step(times, fine, where="post")
    fine_axis.set_ylabel("fine code")
    fine_axis.set_xlabel("time after the first sample (ns)")
    figure.tight_layout()
    figure.savefig(f"{out}/loop_lock_{corner}.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: make_plots.py DCO_TABLE LOOP_RUN_FOLDER OUT_FOLDER CORNER")
    table, folder, out, corner = sys.argv[1:]
    tuning_curves(table, out, corner)
    lock_transient(folder, out, corner)
    print(f"wrote {out}/dco_tuning_{corner}.png and {out}/loop_lock_{corner}.png")
