#!/usr/bin/env python3
# LASMA datasheet plots
# Draws the datasheet's PNG plots from a sign-off run's folder and the model's trace and spectrum tables.
# usage: make_plots.py --run RUN_FOLDER --trace TRACE_TABLE --spectrum SPECTRUM_TABLE --out FOLDER
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss", "ff"]
STATES = ["reset", "coarse", "middle", "norm", "track"]
LARGEST_BYTES = 150_000


# Read the numeric rows of a whitespace table, skipping comments and headings
def read_rows(path, width):
    rows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"error: can't read {path}: {error}")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or not re.fullmatch(r"-?[0-9.]+(e[-+]?[0-9]+)?", fields[0]):
            continue
        try:
            rows.append([float(value) for value in fields[:width]])
        except ValueError:
            sys.exit(f"error: {path}:{number}: not a number in '{line}'")
        if len(fields) < width:
            sys.exit(f"error: {path}:{number}: expected at least {width} fields")
    if not rows:
        sys.exit(f"error: no rows in {path}")
    return rows


# Read a table with a heading line of names
def read_named(path):
    try:
        lines = [line.split() for line in open(path).read().splitlines()]
    except OSError as error:
        sys.exit(f"error: can't read {path}: {error}")
    lines = [fields for fields in lines if fields and not fields[0].startswith("#")]
    if len(lines) < 2:
        sys.exit(f"error: no rows in {path}")
    return lines[0], [dict(zip(lines[0], fields)) for fields in lines[1:]]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LARGEST_BYTES:
        sys.exit(f"error: {path} is {size} bytes, over {LARGEST_BYTES}")
    print(f"make_plots: wrote {path} ({size} bytes)", file=sys.stderr)


# Draw the coarse bands and the fine spans over the middle bank at every corner
def tuning_curves(run, out):
    figure, (coarse_axis, middle_axis) = plt.subplots(1, 2, figsize=(8, 3.4))
    for index, corner in enumerate(CORNERS):
        rows = read_rows(f"{run}/spec/dco/{corner}/dco_table.txt", 4)
        color = f"C{index}"

        # plot coarse band edges
        low = sorted((r[0], r[3] / 1e9) for r in rows if r[1] == 63 and r[2] == 63)
        high = sorted((r[0], r[3] / 1e9) for r in rows if r[1] == 0 and r[2] == 0)
        coarse_axis.plot([c for c, _ in high], [f for _, f in high], color=color, label=f"{corner}, codes c 0 0")
        coarse_axis.plot([c for c, _ in low], [f for _, f in low], color=color, linestyle=":",
                         label=f"{corner}, codes c 63 63")

        # plot middle fine spans at the coarse code of the middle sweep
        coarse_near = max(set(r[0] for r in rows), key=lambda c: sum(1 for r in rows if r[0] == c))
        spans = sorted((r[1], r[3] / 1e9) for r in rows if r[0] == coarse_near and r[2] in (0, 63))
        for middle in sorted(set(m for m, _ in spans)):
            values = [f for m, f in spans if m == middle]
            middle_axis.plot([middle, middle], [min(values), max(values)], color=color, linewidth=1.5,
                             label=f"{corner}, coarse {int(coarse_near)}" if middle == spans[0][0] else None)
    for limit in (2.3, 3.7):
        coarse_axis.axhline(limit, color="gray", linewidth=0.6, linestyle="--")
    coarse_axis.set_xlabel("coarse code")
    coarse_axis.set_ylabel("frequency (GHz)")
    coarse_axis.legend(fontsize=6)
    coarse_axis.set_title("coarse bands (schematic)", fontsize=9)
    middle_axis.set_xlabel("middle code")
    middle_axis.set_ylabel("fine span (GHz)")
    middle_axis.legend(fontsize=6)
    middle_axis.set_title("fine spans over the middle bank (schematic)", fontsize=9)
    save(figure, f"{out}/dco_tuning.png")


# Draw the transistor loop's step response against the model's, with the fine code that the logic drove
def step_response(run, out, corner):
    folder = f"{run}/spec/loop/{corner}"
    with open(f"{folder}/compare.txt") as handle:
        if handle.readline().split() != ["#", "cycle", "transistor_ps", "model_ps"]:
            sys.exit(f"error: {folder}/compare.txt does not begin '# cycle transistor_ps model_ps'")
    rows = read_rows(f"{folder}/compare.txt", 3)
    log = read_rows(f"{folder}/lasma_logic_log.txt", 11)
    figure, (error_axis, fine_axis) = plt.subplots(2, 1, figsize=(6, 4.2))

    # plot phase error per reference cycle
    cycles = [row[0] for row in rows]
    error_axis.plot(cycles, [row[1] for row in rows], marker="o", label="transistors")
    error_axis.plot(cycles, [row[2] for row in rows], marker="x", linestyle="--", label="model")
    error_axis.set_ylabel("phase error (ps)")
    error_axis.set_xlabel("reference cycle after the step")
    error_axis.legend(fontsize=7)
    error_axis.set_title(f"loop step response less the lock offset, {corner} (schematic and model)", fontsize=9)

    # plot the fine code of the transistor run
    times = [(r[0] - log[0][0]) / 1000 for r in log]
    fine_axis.step(times, [r[10] for r in log], where="post")
    fine_axis.set_ylabel("fine code")
    fine_axis.set_xlabel("time after the first sample (ns)")
    save(figure, f"{out}/loop_step_{corner}.png")


# Read a table of lasma_model trace or spectrum, named COMMAND_CORNER.txt, with its N and seed
def model_table(path, command):
    match = re.search(rf"^# lasma_model {command}, N = (\d+), seed (\d+)", open(path).read(), re.M)
    if not match:
        sys.exit(f"error: {path} is not a lasma_model {command} table")
    corner = re.search(rf"{command}_(\w+)\.txt$", path)
    return (int(match.group(1)), int(match.group(2)), corner.group(1) if corner else "model", *read_named(path))


# Draw one lock run's states and codes over time
def lock_trace(path, out):
    n, seed, corner, header, rows = model_table(path, "trace")
    times = [float(row["time_ns"]) / 1000 for row in rows]
    figure, (state_axis, code_axis) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)

    # plot the sequencer's state
    state_axis.step(times, [STATES.index(row["state"]) for row in rows], where="post")
    state_axis.set_yticks(range(len(STATES)))
    state_axis.set_yticklabels([state.upper() for state in STATES], fontsize=7)
    state_axis.set_title(f"lock from reset, {corner}, N = {n}, seed {seed} (model)", fontsize=9)

    # plot the codes
    for name in ("coarse", "middle", "fine"):
        code_axis.step(times, [int(row[name]) for row in rows], where="post", label=name)
    code_axis.set_ylabel("code")
    code_axis.set_xlabel("time from the write of N (us)")
    code_axis.legend(fontsize=7)
    save(figure, f"{out}/lock_trace_{corner}.png")


# Draw the output's phase noise with every source on and each alone
def phase_noise(path, out):
    n, seed, corner, header, rows = model_table(path, "spectrum")
    centres = [(float(row["low_hz"]) * float(row["high_hz"])) ** 0.5 for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for column in header[2:]:
        style = {"linewidth": 2, "color": "black"} if column == "total" else {"linewidth": 1}
        if column == "none":
            style = {"linewidth": 1, "linestyle": ":", "color": "gray"}
        label = {"total": "all sources", "none": "no source (dither)"}.get(column, f"{column} alone")
        axis.semilogx(centres, [float(row[column]) for row in rows], label=label, **style)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title(f"output phase noise by source, {corner}, N = {n}, seed {seed} (model)", fontsize=9)
    save(figure, f"{out}/phase_noise_{corner}.png")


def main():
    parser = argparse.ArgumentParser(description="LASMA datasheet plots")
    parser.add_argument("--run", required=True)
    parser.add_argument("--trace", required=True)
    parser.add_argument("--spectrum", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--loop-corner", default="tt")
    arguments = parser.parse_args()
    tuning_curves(arguments.run, arguments.out)
    step_response(arguments.run, arguments.out, arguments.loop_corner)
    lock_trace(arguments.trace, arguments.out)
    phase_noise(arguments.spectrum, arguments.out)


if __name__ == "__main__":
    main()
