#!/usr/bin/env python3
"""LASMA datasheet from a sign-off run"""

import argparse
import json
import math
import re
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lib"))
from signoff_values import ReportError, at_corner, limit_text, read_printed, read_rows, read_values, worst  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
WIDTH = 118
PROCESS = {"tt": "typical", "ss": "slow", "ff": "fast"}
SCHEMATIC = "schematic"
MODEL = "model"


# Figures of one sign-off run, each read from the run or refused
class Run:
    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.rows = {row["name"]: row for row in read_rows(config)}
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.report = read_report(self.folder / "report.json")
        self.logs = {}

    def file(self, bench, corner, name):
        path = self.folder / "spec" / bench / corner / name
        if not path.is_file():
            raise ReportError(f"no {path}")
        return path

    def printed(self, bench, corner):
        if (bench, corner) not in self.logs:
            self.logs[bench, corner] = read_printed(self.file(bench, corner, "command.log"))
        return self.logs[bench, corner]

    # Every value that a bench printed under a name at a corner
    def all(self, bench, name, corner):
        values = self.printed(bench, corner).get(name)
        if not values:
            raise ReportError(f"{bench} printed no {name} at {corner} ({self.folder / 'spec' / bench / corner})")
        return values

    # The one value that a bench printed under a name
    def one(self, bench, name, corner):
        values = self.all(bench, name, corner)
        if len(values) != 1:
            raise ReportError(f"{bench} printed {name} {len(values)} times at {corner}, expected once")
        return values[0]

    # A row's worst value at a corner, from the run's values.csv
    def row(self, name, corner):
        if name not in self.rows:
            raise ReportError(f"no row {name} in the configuration")
        values = at_corner(self.values, name, corner)
        if not values:
            raise ReportError(f"no value of row {name} at {corner} in {self.folder / 'spec' / 'values.csv'}")
        return worst(self.rows[name], values)

    def limit(self, name):
        if name not in self.rows:
            raise ReportError(f"no row {name} in the configuration")
        return limit_text(self.rows[name])

    def fit(self, corner):
        return read_keys(self.file("model", corner, "lasma_fit.txt"))


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"can't read {path}: {error}")
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise ReportError(f"{path}: no verdict")
    return report


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"can't read {path}: {error}")


# Read "name value" or "name = value" lines, skipping comments
def read_keys(path):
    keys = {}
    lines = read_text(path).splitlines()
    for number, line in enumerate(lines, start=1):
        fields = line.replace(" = ", " ").split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ReportError(f"{path}:{number}: expected 'name value'")
        try:
            keys[fields[0]] = float(fields[1])
        except ValueError:
            raise ReportError(f"{path}:{number}: '{fields[1]}' is not a number")
        if not math.isfinite(keys[fields[0]]):
            raise ReportError(f"{path}:{number}: {fields[0]} is not a finite number")
    return keys


def key(keys, name, path):
    if name not in keys:
        raise ReportError(f"no {name} in {path}")
    return keys[name]


# Read a whitespace table with a header line of names and # comments
def read_table(path):
    lines = [line.split() for line in read_text(path).splitlines()]
    lines = [fields for fields in lines if fields and not fields[0].startswith("#")]
    if not lines:
        raise ReportError(f"{path}: no header line")
    header, rows = lines[0], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ReportError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        rows.append(dict(zip(header, fields)))
    if not rows:
        raise ReportError(f"{path}: no rows")
    return header, rows


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def fixed(value, digits):
    return f"{value:.{digits}f}"


def flag(value, where):
    if value not in (0, 1):
        raise ReportError(f"{where}: {value:g} is neither 0 nor 1")
    return int(value)


def span(values, digits, unit):
    low, high = min(values), max(values)
    return f"{fixed(low, digits)} {unit}" if fixed(low, digits) == fixed(high, digits) \
        else f"{fixed(low, digits)} to {fixed(high, digits)} {unit}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_row(label, limit, cells, source):
    return [label, limit, *cells, source]


# Operating conditions, as the model bench recorded each corner in its fit
def conditions(run):
    rows = []
    for corner in CORNERS:
        fit = run.fit(corner)
        where = f"the {corner} fit"
        rows.append([corner, PROCESS[corner], f"{key(fit, 'vdd_v', where):.3f} V, {key(fit, 'vdda_v', where):.3f} V",
                     f"{key(fit, 'corner_temp_c', where):g} C", f"{key(fit, 'cscale', where):.2f}"])
    return table(["Corner", "Process", "vdd, vdda", "Temperature", "Capacitor scale"], rows)


def dco_section(run):
    def cells(name, digits, unit):
        return [f"{fixed(run.row(name, corner), digits)} {unit}" for corner in CORNERS]

    rows = [
        corner_row("lowest frequency, codes 63 63 63", run.limit("dco_fmin"), cells("dco_fmin", 3, "GHz"),
                   "dco bench, schematic"),
        corner_row("highest frequency, codes 0 0 0", run.limit("dco_fmax"), cells("dco_fmax", 3, "GHz"),
                   "dco bench, schematic"),
        corner_row("smallest coarse overflow overlap", run.limit("dco_coarse_overlap"),
                   cells("dco_coarse_overlap", 1, "MHz"), "dco bench, schematic"),
        corner_row("smallest middle overflow overlap near 3.5 GHz", run.limit("dco_middle_overlap"),
                   cells("dco_middle_overlap", 1, "MHz"), "dco bench, schematic"),
        corner_row("average fine step near 3.5 GHz", run.limit("dco_fine_step"), cells("dco_fine_step", 0, "kHz"),
                   "dco bench, schematic"),
    ]

    # Bank values and the fine gain at the loop's codes, tt
    fit = run.fit("tt")
    where = "the tt fit"
    codes = read_keys(run.file("loop", "tt", "codes.txt"))
    codes_where = "the loop bench's codes at tt"
    check = f"dco_law_check_{key(codes, 'law_steps', codes_where) + 1:.0f}.step"
    step_s = key(read_keys(run.file("loop", "tt", check)), "step", f"the loop bench's {check} at tt")
    gain_hz = abs(key(codes, "hz_per_fine", codes_where))
    frequency_hz = key(codes, "freq_hz", codes_where)
    n = round(frequency_hz / 250e6)
    edge_ps = n * gain_hz / frequency_hz ** 2 * 1e12
    text = f"""Every main inverter of the ring is one device of ten 8-fin fingers and every cross-coupling inverter one of
sixteen, with the nmos and pmos alike, and each phase buffer stage is four fingers of 6n/8p fins. The banks are sized
for that ring: coarse unit {key(fit, 'cu_coarse_ff', where):.2f} fF, bridges {key(fit, 'cb1_ff', where):.0f} and
{key(fit, 'cb2_ff', where):.0f} fF (the tt fit), and the switches sized for an RC under 5 ps at ss (10 ps for the fine
bank's largest, behind two bridges). The bridged middle and fine nodes of each bank are held by an off one-fin nmos_rvt
to ground, whose leakage sets their DC level, since the kit has no resistor device. The overlaps carry about a megahertz
of scatter with the place of a row in its transient, so they move by that much between landings.

The fine step is the fine bank's span divided by its 63 steps, the stricter of the two readings of a span over 64
codes. At tt and {frequency_hz / 1e9:.1f} GHz the fine gain is {gain_hz / 1e3:.0f} kHz a code at the loop's
{step_s * 1e12:.0f} ps step (loop bench's law check at codes
{key(codes, 'coarse', codes_where):.0f} {key(codes, 'middle', codes_where):.0f} {key(codes, 'fine', codes_where):.0f}),
so one fine code moves the feedback edge by {edge_ps:.2f} ps a reference cycle. The DCO's frequencies read about 0.6%
high at 50 steps a cycle against a 1 ps step, which the band ends carry as margin and the loop bench corrects for."""
    return table(["Figure", "Limit", "tt", "ss", "ff", "From"], rows), text


def loop_section(run):
    def codes(corner):
        found = read_keys(run.file("loop", corner, "lasma_preset.txt"))
        where = f"the loop bench's preset at {corner}"
        return " ".join(f"{key(found, name, where):.0f}" for name in ("coarse", "middle", "fine"))

    def dither(corner):
        where = f"the loop bench's preset at {corner}"
        found = read_keys(run.file("loop", corner, "lasma_preset.txt"))
        return "on" if flag(key(found, "dither", where), f"dither in {where}") else "off"

    def each(function):
        return [function(corner) for corner in CORNERS]

    def locked(bench, row, corner):
        return str(flag(run.row(row, corner), f"row {row} at {corner}"))

    def settle_time(corner):
        return (f"{run.one('settle', 'lock_rise_ns', corner):.0f} ns, "
                f"cycle {run.one('settle', 'lock_rise_cycle', corner):.0f}")

    power_tt = run.row("power", "tt")
    power = [f"{power_tt:.2f} mW"] + [f"{run.one('loop', 'power_mw', corner):.2f} mW" for corner in CORNERS[1:]]
    logic_mw = run.one("flow", "logic_power_mw", "tt")
    rows = [
        corner_row("transistor loop holds lock over 11 reference cycles", run.limit("lock"),
                   each(lambda corner: locked("loop", "lock", corner)), "loop bench, schematic"),
        corner_row("codes that ran, coarse, middle, fine", "", each(codes), "loop bench, schematic"),
        corner_row("the logic's fine-code dither (CONTROL bit 8)", "", each(dither), "loop bench, schematic"),
        corner_row("coarse and middle code changes in the step run", "",
                   each(lambda corner: f"{run.one('loop', 'coarse_changes', corner):.0f}, "
                                       f"{run.one('loop', 'middle_changes', corner):.0f}"), "loop bench, schematic"),
        corner_row("phase step at the first sample, late of flop 4's flip", "",
                   each(lambda corner: f"{run.one('loop', 'step_ps', corner):.1f} ps"), "loop bench, schematic"),
        corner_row("reference spur, last eight cycles, trend removed", run.limit("ref_spur"),
                   each(lambda corner: f"{run.row('ref_spur', corner):.1f} dBc"), "loop bench, schematic"),
        corner_row(f"power from both supplies, the logic in co-simulation drawing none (the flow estimates the logic's "
                   f"{logic_mw:.2f} mW at tt, {power_tt + logic_mw:.2f} mW in all)",
                   f"{run.limit('power')} at tt", power, "loop bench, schematic; flow bench, estimate"),
        corner_row("model against transistors on the step, largest difference", run.limit("model_agreement"),
                   each(lambda corner: f"{run.row('model_agreement', corner):.2f}%"), "loop bench, model and schematic"),
        corner_row("settling run locked over its last 20 of 100 cycles, lock flag high and TRACK in each",
                   run.limit("settle"), each(lambda corner: locked("settle", "settle", corner)),
                   "settle bench, schematic with a behavioural DCO"),
        corner_row("settling time to the lock flag", "", each(settle_time), "settle bench, schematic with a behavioural DCO"),
    ]
    return table(["Figure", "Limit", "tt", "ss", "ff", "From"], rows)


def model_section(run):
    def each(name, digits, unit, pick=None):
        if pick:
            return [f"{pick(run.all('model', name, corner)):.{digits}f} {unit}" for corner in CORNERS]
        return [f"{run.one('model', name, corner):.{digits}f} {unit}" for corner in CORNERS]

    def bandwidth(corner):
        return span([run.one("model", f"bandwidth_n{n}_mhz", corner) for n in range(10, 15)], 2, "MHz")

    rows = [
        corner_row("lock from reset, worst of seeds 1 to 64, N = 10 to 14 and 16 starting phases",
                   run.limit("lock_time"), [f"{run.row('lock_time', corner):.2f} us" for corner in CORNERS],
                   "model bench, model"),
        corner_row("lock from reset, median of the seeds' worst runs", "", each("lock_seed_median_us", 2, "us"),
                   "model bench, model"),
        corner_row("lock from reset, 90th percentile of the seeds' worst runs", "", each("lock_seed_p90_us", 2, "us"),
                   "model bench, model"),
        corner_row("lock from reset, worst of seeds 1001 to 1256, run once outside CI on the fits of the CI run of "
                   "656a484", "", ["2.81 us", "2.83 us", "3.12 us"], "model bench, model"),
        corner_row("bandwidth after the refinement, N = 10 to 14", run.limit("bandwidth"),
                   [bandwidth(corner) for corner in CORNERS], "model bench, model"),
        corner_row("peaking, largest of N = 10 to 14", run.limit("peaking"),
                   [f"{run.row('peaking', corner):.2f} dB" for corner in CORNERS], "model bench, model"),
        corner_row("random jitter 10 kHz to 100 MHz, worst of N = 10, 12, 14", f"{run.limit('jitter')} at ss",
                   [f"{run.one('model', 'jitter_ps', corner):.2f} ps" for corner in CORNERS], "model bench, model"),
        corner_row("fastest DCO frequency driven from reset to lock", "", each("fastest_visited_ghz", 2, "GHz"),
                   "model bench, model"),
        corner_row("free-running ring near 3.0 GHz, L(1 MHz)", "", each("ring_pn_1mhz_dbc_hz", 1, "dBc/Hz"),
                   "model bench, model"),
    ]

    # Jitter by source at ss, and the states of the worst lock runs
    alone = {source: run.one("model", f"jitter_{source}_ps", "ss")
             for source in ("dco_white", "dco_flicker", "refrx", "tdc", "retime")}

    def cycles(state):
        return ", ".join(f"{run.one('model', f'lock_worst_{state}_cycles', corner):.0f}" for corner in CORNERS)

    attempts = [run.one("model", "lock_worst_attempts", corner) for corner in CORNERS]
    attempt_text = "each in one attempt" if all(count == 1 for count in attempts) else \
        "in " + ", ".join(f"{count:.0f}" for count in attempts) + " attempts"
    points = span([run.one("model", "dco_fit_points", corner) for corner in CORNERS], 0, "").strip()
    text = f"""Every figure in this table is from the model, fitted at the corner by the model bench: the DCO law from
{points} transistor code sets, the TDC's eight flip points, the block delays, the ring's ISF from 48 charge kicks and its
node noise from .noise at 64 points of the cycle (the whole DCO as the netlist draws it, its eight ring nodes held
at their levels and the current into one node read, every device a source of its own), and the edge noise of the
receiver, TDC line and retiming flop from .noise at their switching points. The jitter is an estimate from the ISF
and .noise, since ngspice has no periodic noise analysis. It breaks down at ss (each source alone, largest over N)
into {alone['dco_white']:.2f} ps from the ring's white FM, {alone['dco_flicker']:.2f} ps from its flicker FM, and
{alone['refrx']:.2f}, {alone['tdc']:.2f} and {alone['retime']:.2f} ps from the receiver, the TDC line and the retiming
flop. The coarse search decides each bit but the last as soon as its count shows the sign. The worst lock runs spent
{cycles('coarse')} cycles in COARSE, {cycles('middle')} in MIDDLE and {cycles('norm')} in NORM at tt, ss and ff,
{attempt_text}."""
    return table(["Figure", "Limit", "tt", "ss", "ff", "From"], rows), text


def logic_section(run, committed):
    failures = run.row("logic_bench", "tt")
    unknowns = run.row("logic_reset", "tt")
    checks = "failed none of its checks" if failures == 0 else f"failed {failures:.0f} of its checks"
    reset = "with no unknown output after reset" if unknowns == 0 else f"with {unknowns:.0f} unknown outputs after reset"

    # Compare the committed fits with the run's
    differing = set()
    for corner in CORNERS:
        path = Path(committed) / f"fit_{corner}.txt"
        mine, theirs = read_keys(path), run.fit(corner)
        differing |= {name for name in mine.keys() | theirs.keys() if mine.get(name) != theirs.get(name)}
    if differing:
        difference = "this run's fits differ from them in " + ", ".join(sorted(differing))
    else:
        difference = "this run's fits equal them"
    text = f"""The Verilated logic, closed around the model on the committed tt, ss and ff fits, {checks}, and the
Icarus testbench passed its cases {reset}, with and without clk_ref running (model and RTL, logic bench). The
committed fits are those that the model bench wrote in the CI run of c9ddba7; {difference}. The cases and their figures
are in the logic's user guide."""

    # Timing of the logic's layout, from the flow's own corners
    rows = [
        ["worst setup slack, routed, slow and fast corners with a 5% derate", run.limit("flow_setup"),
         f"{run.row('flow_setup', 'tt'):.3f} ns", "flow bench, estimate"],
        ["worst hold slack, routed, slow and fast corners with a 5% derate", run.limit("flow_hold"),
         f"{run.row('flow_hold', 'tt'):.3f} ns", "flow bench, estimate"],
        ["routing violations", run.limit("flow_route"), f"{run.row('flow_route', 'tt'):.0f}", "flow bench, estimate"],
        ["logic power", "", f"{run.one('flow', 'logic_power_mw', 'tt'):.3f} mW", "flow bench, estimate"],
    ]
    return text, table(["Figure", "Limit", "Value", "From"], rows)


def blocks_section(run):
    def each(function):
        return [function(corner) for corner in CORNERS]

    def tap(corner):
        return (f"{run.one('tdc', 'tap_ps', corner):.2f} ({run.one('tdc', 'tap_min_ps', corner):.2f}, "
                f"{run.one('tdc', 'tap_max_ps', corner):.2f}) ps")

    def flips(corner):
        fit = run.fit(corner)
        where = f"the {corner} fit"
        tap_ps = (key(fit, "tdc_flip7_ps", where) - key(fit, "tdc_flip0_ps", where)) / 7
        return f"{key(fit, 'tdc_flip4_ps', where):.2f}, {tap_ps:.2f} ps"

    def sign(corner):
        return f"{run.row('tdc_sign', corner):.0f} of {run.one('tdc', 'points', corner):.0f}"

    def count(corner):
        return "yes" if flag(run.row("div_count", corner), f"row div_count at {corner}") == 1 else "no"

    fastest = ", ".join(f"{run.one('div', 'fast_ghz', corner):.2f}" for corner in CORNERS)
    rows = [
        ["TDC tap, mean (least, greatest)", *each(tap), "tdc bench, schematic"],
        ["TDC lock offset, stop after start at flop 4's flip",
         *each(lambda corner: f"{run.one('tdc', 'lock_offset_ps', corner):.1f} ps"), "tdc bench, schematic"],
        ["TDC lock offset and mean tap with the receiver and retiming flop driving the TDC", *each(flips),
         "model bench (flips part), schematic"],
        ["TDC words with the wrong decoded sign", *each(sign), "tdc bench, schematic"],
        ["reference receiver delay", *each(lambda corner: f"{run.one('refrx', 'delay_ps', corner):.1f} ps"),
         "refrx bench, schematic"],
        ["reference receiver duty cycle", *each(lambda corner: f"{run.one('refrx', 'duty_pct', corner):.2f}%"),
         "refrx bench, schematic"],
        [f"divider counts right, N = 10 to 14, at 3.0 GHz and at the search's fastest clock ({fastest} GHz)",
         *each(count), "div bench, schematic"],
        ["retiming flop clock to output", *each(lambda corner: f"{run.one('retime', 'clk_q_ps', corner):.1f} ps"),
         "retime bench, schematic"],
        ["retiming flop setup, hold margin at 3.5 GHz",
         *each(lambda corner: f"{run.row('retime_setup', corner):.0f}, {run.row('retime_hold', corner):.0f} ps"),
         "retime bench, schematic"],
    ]
    exempt = [run.one("tdc", "exempt", corner) for corner in CORNERS]
    text = f"""The TDC sweep leaves {span(exempt, 0, 'samples').replace(' samples', '')} samples a corner unjudged,
where the feedback edge is within a line length of half a reference period late. There the reference's falling edge has
reached the first tap and the word reads early, which is as far from lock as late."""
    return table(["Figure", "tt", "ss", "ff", "From"], rows), text


# Read the phase bench's samples: sample, frequency, spacing, spacing error, ring part, buffer part
def phase_samples(path):
    errors = {}
    lines = read_text(path).splitlines()
    for number_, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 6:
            raise ReportError(f"{path}:{number_}: expected six fields")
        sample = number(fields[0], f"{path}:{number_}")
        if sample != int(sample) or int(sample) in errors:
            raise ReportError(f"{path}:{number_}: sample '{fields[0]}' is not a new whole number")
        errors[int(sample)] = number(fields[3], f"{path}:{number_}")
    if 0 not in errors or len(errors) < 2:
        raise ReportError(f"{path}: no zero-offset sample or no seed")
    return errors


def phase_section(run):
    errors = phase_samples(run.file("phase", "ss", "phase_samples.txt"))
    worst_seed = max((seed for seed in errors if seed), key=lambda seed: abs(errors[seed]))
    spacing = run.row("phase_spacing", "ss")
    if abs(max(abs(errors[worst_seed]), abs(errors[0])) - spacing) > 0.001:
        raise ReportError(f"the phase row's {spacing:g} ps is not the largest spacing error of the samples")
    seeds = run.row("phase_mismatch_samples", "ss")
    rows = [
        [f"largest \\|0 to 90 degree spacing - T/4\\| at the 20 fF loads, {seeds:.0f} seeds, no trim",
         run.limit("phase_spacing"), f"{spacing:.2f} ps (seed {worst_seed})", "phase bench, schematic"],
        [f"threshold-offset sigma drawn, least and greatest ({run.one('phase', 'per_fin_mv', 'ss'):g} mV / sqrt(nfin), "
         "at least 20 mV)", run.limit("phase_mismatch_sigma"),
         f"{run.row('phase_mismatch_sigma', 'ss'):g}, {run.one('phase', 'sigma_vth_max_mv', 'ss'):.1f} mV",
         "phase bench, schematic"],
        ["spacing error with no offset (systematic)", "", f"{abs(run.one('phase', 'systematic_ps', 'ss')):.2f} ps",
         "phase bench, schematic"],
        [f"spread of the spacing over the {seeds:.0f} seeds (ring nodes, buffers)", "",
         f"{run.one('phase', 'spacing_sigma_ps', 'ss'):.2f} ps ({run.one('phase', 'ring_sigma_ps', 'ss'):.2f}, "
         f"{run.one('phase', 'buffer_sigma_ps', 'ss'):.2f})", "phase bench, schematic"],
    ]
    text = f"""The ring, phase buffers, divider and retiming flop run as lasma_top connects them at the codes that the corner's
DCO law fitted about 3.5 GHz puts nearest it ({run.one('phase', 'freq_ghz', 'ss'):.4f} GHz with no offset), each seed in
an ngspice run of its own (schematic). Every transistor instance, kit cells included, and every finger of a device with
fingers, draws its offset from its own fins, so a device's spread follows its area and not the number of units it is
cut into, and each draw is checked against its own sigma."""
    return table(["Figure", "Limit", "ss", "From"], rows), text


# Items still open, as signoff/pending lists them
def pending_section(path):
    lines = read_text(path).splitlines()
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ReportError(f"{path}:{number}: expected a key and its reason")
        rows.append([f"`{parts[0]}`", parts[1].replace("|", "\\|")])
    if not rows:
        raise ReportError(f"{path}: no items")
    return table(["Item", "Reason"], rows)


# Wire loads and crossings, from the documents that make wires and make crossings wrote
def read_document_table(path, first_column):
    lines = read_text(path).splitlines()
    header, rows = None, []
    for line in lines:
        if not line.startswith("|"):
            header = None if rows or header is None else header
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == first_column:
            header, rows = cells, []
        elif header and not set(line) <= set("|-"):
            if len(cells) != len(header):
                raise ReportError(f"{path}: a row of {len(cells)} cells under {len(header)} headings: {line}")
            rows.append(dict(zip(header, cells)))
    if not rows:
        raise ReportError(f"{path}: no table headed '{first_column}'")
    return rows


def named_run(path, pattern):
    text = read_text(path)
    match = re.search(pattern, text)
    if not match:
        raise ReportError(f"{path}: names no run ('{pattern}')")
    return match.group(1)


def wires_section(run, wires, crossings):
    wire_run = named_run(wires, r"\(wscale = 2, (make wires of [0-9a-f]+)\)")
    crossing_run = named_run(crossings, r"\((make crossings of [0-9a-f]+)\)")
    wire_rows = read_document_table(wires, "Row")
    failing = [(row["Row"], row["Corner"]) for row in wire_rows if row["Holds at 2x"] != "yes"]
    lock = {row["Corner"]: number(row["2x"], f"{wires}: lock_time") for row in wire_rows if row["Row"] == "lock_time"}
    if set(lock) != set(CORNERS):
        raise ReportError(f"{wires}: no lock_time row at every corner")
    holds = "every row holds" if not failing else \
        "every row holds but " + ", ".join(f"`{name}` at {corner}" for name, corner in failing)
    if ("settle", "ff") in failing:
        holds += (". The settling run at ff holds 3.0 GHz with every TDC sample in range but does not raise lock "
                  "within its 100 cycles (pending key wires-settle-ff)")
    crossing_rows = read_document_table(crossings, "Row")
    missed = [f"`{row['Row']}` at {row['Crossing']}" for row in crossing_rows if row["Met"] != "yes"]
    benches = []
    for row in crossing_rows:
        bench = run.rows[row["Row"]]["bench"] if row["Row"] in run.rows else None
        if bench is None:
            raise ReportError(f"{crossings}: row {row['Row']} is not in the configuration")
        if bench not in benches:
            benches.append(bench)
    bench_list = ", ".join(benches[:-1]) + " and " + benches[-1] if len(benches) > 1 else benches[0]
    crossing_text = (f"every row of the {bench_list} benches holds" if not missed
                     else f"every row of the {bench_list} benches holds but " + ", ".join(missed))
    return f"""With every estimated wire load doubled (`{wire_run}`, doc/wires.md), {holds}. The TDC's tap lengthens by
about a third at 2x (`{wire_run}`). Lock from reset reads
{lock['tt']:.2f}, {lock['ss']:.2f} and {lock['ff']:.2f} us at tt, ss and ff at 2x (model). At the four crossings of
`{crossing_run}` (doc/crossings.md), {crossing_text}, all on the schematic. The margins at 1x and 2x are plotted
below, as `{wire_run}` drew them.

![Margins at 1x and 2x wire loads](wires_margins.png)"""


# Read a model table of lasma_model trace or spectrum, with its "N = n, seed s" header
def model_table(path, command):
    text = read_text(path)
    match = re.search(rf"^# lasma_model {command}, N = (\d+), seed (\d+)", text, re.M)
    if not match:
        raise ReportError(f"{path}: no '# lasma_model {command}, N = ..., seed ...' line")
    header, rows = read_table(path)
    values = [{name: (cell if name == "state" else number(cell, f"{path}: {name}")) for name, cell in row.items()}
              for row in rows]
    return int(match.group(1)), int(match.group(2)), header, values, text


def trace_figures(path):
    n, seed, header, rows, _ = model_table(path, "trace")
    for name in ("cycle", "time_ns", "state", "coarse", "middle", "fine", "lock", "frequency_ghz"):
        if name not in header:
            raise ReportError(f"{path}: no column {name}")
    if rows[-1]["lock"] != 1 or any(row["lock"] for row in rows[:-1]):
        raise ReportError(f"{path}: lock is not on the last line alone")
    states = []
    for row in rows:
        if not states or states[-1][0] != row["state"]:
            states.append([row["state"], 0])
        states[-1][1] += 1
    return n, seed, rows[-1], states


# Power of each column of the spectrum, L(f) in dBc/Hz over bands, as rms time jitter in ps
def spectrum_jitter(path):
    n, seed, header, rows, text = model_table(path, "spectrum")
    match = re.search(r"output at (\S+) Hz", text)
    if not match:
        raise ReportError(f"{path}: no output frequency")
    radians_per_ps = 2 * math.pi * number(match.group(1), path) * 1e-12
    jitter = {}
    for column in header[2:]:
        power = sum(2 * 10 ** (row[column] / 10) / radians_per_ps ** 2 * (row["high_hz"] - row["low_hz"])
                    for row in rows)
        jitter[column] = math.sqrt(power)
    return n, seed, jitter


def plots_section(run, run_name, trace, spectrum):
    trace_corner, trace_path = trace
    spectrum_corner, spectrum_path = spectrum
    n, seed, last, states = trace_figures(trace_path)
    visits = ", ".join(f"{count} cycles in {state.upper()}" for state, count in states)

    # The spectrum must come from this run's fit: its total and each source match the model bench's jitter at its N
    spectrum_n, spectrum_seed, jitter = spectrum_jitter(spectrum_path)
    for column, value in jitter.items():
        if column == "none":
            continue
        name = f"jitter_n{spectrum_n}_ps" if column == "total" else f"jitter_n{spectrum_n}_{column}_ps"
        printed = run.one("model", name, spectrum_corner)
        if abs(value - printed) > 0.005 * printed:
            raise ReportError(f"{spectrum_path}: {column} integrates to {value:.4g} ps, but the model bench printed "
                              f"{name} = {printed:g} at {spectrum_corner}; the spectrum is not of this run's fit")
    return f"""The DCO's coarse bands and its fine spans over the middle bank at each corner, from the dco bench's tables
(schematic, {run_name}):

![DCO tuning curves](dco_tuning.png)

The transistor loop's phase error and fine code after the step at tt, against the model's step response on the same
codes, gains and step, from the loop bench's run folder (schematic and model, {run_name}):

![Step response of the transistor loop and the model](loop_step_tt.png)

One lock run from reset in the model at {trace_corner}, N = {n}, seed {seed}, starting phase 0 (`lasma_model trace` on
the {trace_corner} fit of {run_name}): {visits}, lock at {last['time_ns'] / 1000:.2f} us with codes
{last['coarse']:.0f} {last['middle']:.0f} {last['fine']:.0f} ({last['frequency_ghz']:.3f} GHz by the law):

![Lock from reset in the model](lock_trace_{trace_corner}.png)

The output's phase noise at {spectrum_corner}, N = {spectrum_n}, seed {spectrum_seed}, with every source on and each
alone (`lasma_model spectrum` on the {spectrum_corner} fit of {run_name}, model). The bands integrate to
{jitter['total']:.2f} ps in total, {jitter['dco_white']:.2f} and {jitter['dco_flicker']:.2f} ps from the ring's white
and flicker FM, and {jitter['refrx']:.2f}, {jitter['tdc']:.2f} and {jitter['retime']:.2f} ps from the receiver, the TDC
line and the retiming flop, against {jitter['none']:.2f} ps with no source, the loop's own dither. Above a few times
the bandwidth the sources add up to the total, each less the run with no source; below it they do not, because each
source alone sets the TDC's gain by its own dither.

![Phase noise by source](phase_noise_{spectrum_corner}.png)"""


# Fill each paragraph of prose to the page's width, leaving headings, tables, images and lists as they are
def wrap(document):
    blocks = []
    for block in document.split("\n\n"):
        if block.startswith(("#", "|", "![")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), WIDTH, break_long_words=False,
                                        break_on_hyphens=False))
    return "\n\n".join(blocks)


def main():
    parser = argparse.ArgumentParser(description="LASMA datasheet from a sign-off run")
    parser.add_argument("--config", required=True)
    parser.add_argument("--run", required=True, help="signoff output folder of the run (build/signoff/lasma)")
    parser.add_argument("--run-name", required=True, help="the run, as the document names it")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--wires", required=True, help="the document of make wires")
    parser.add_argument("--crossings", required=True, help="the document of make crossings")
    parser.add_argument("--fits", required=True, help="folder of the committed fits fit_CORNER.txt")
    parser.add_argument("--trace", nargs=2, required=True, metavar=("CORNER", "TABLE"))
    parser.add_argument("--spectrum", nargs=2, required=True, metavar=("CORNER", "TABLE"))
    arguments = parser.parse_args()

    run = Run(arguments.run, arguments.config)
    name = arguments.run_name
    dco_table, dco_text = dco_section(run)
    model_table_, model_text = model_section(run)
    logic_text, flow_table = logic_section(run, arguments.fits)
    blocks_table, blocks_text = blocks_section(run)
    phase_table, phase_text = phase_section(run)
    document = f"""# LASMA datasheet

Generated by tools/datasheet/datasheet.py from `make datasheet`; do not edit by hand.

LASMA is an all-digital clock multiplier for the clock and strobe timing of a DRAM interface PHY on ASAP7. It takes
a 250 MHz reference and delivers N times its frequency, for N from 10 to 14, on two outputs 90 degrees apart. The
DCO is a four-stage pseudo-differential inverter ring with a 6-bit coarse bank on its nodes and 6-bit middle and
fine banks behind series bridging capacitors, so that the fine step is shrunk twice.

Every figure here is from {name} (`signoff run signoff/lasma.toml`, verdict SIGNOFF {run.report['verdict']}) unless
its line names another run. Its bench is named beside it, with whether it is from the schematic (hand-written SPICE on
the kit's BSIM-CMG models, with ideal bank capacitors, estimated wire loads of 0.15 fF a net and no extraction) or from
the model (the C++ loop model around the Verilated logic, fitted by the model bench to that corner's schematic block
runs). The flow's figures are its own estimates at its own corners.

## Operating conditions

{conditions(run)}

Each supply is fed through 1 ohm and 0.1 nH, with 20 pF of decoupling on vdda and 10 pF on vdd inside lasma_top.
The reference arrives as a 0.7 V pulse with 100 ps edges through 100 ohm. clk0 and clk90 each drive 20 fF.

## Ports of lasma_top

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 250 MHz reference |
| clk0, clk90 | out | 0 and 90 degree outputs into the clock and strobe trees |
| ref_clk | out | squared reference, the logic's clock and the TDC's start |
| fb_clk | out | retimed feedback, the TDC's stop |
| q0 to q7 | out | TDC thermometer word, q0 first |
| c0 to c5, m0 to m5, f0 to f5 | in | coarse, middle and fine codes; a larger code adds capacitance and lowers the frequency |
| s0, s1, s2 | in | divide ratio, N = 8 + 4 s2 + 2 s1 + s0 |
| vdda | supply | ring and phase buffers |
| vdd | supply | receiver, TDC, divider, retiming flop and logic |
| vss | supply | ground |

## DCO (dco bench)

{dco_table}

{dco_text}

## Closed loop at 3.0 GHz (loop and settle benches)

{loop_section(run)}

The transistor run starts in lock with codes taken from the corner's fitted DCO law and checked at the loop's time
step, with the middle code stepped until the lock point lies at fine 18 to 45, so that the step's first updates do
not carry. It starts with the reference placed so that the first TDC sample reads error +3. The logic runs its own
decode, two-slope filter and fine-code dither, with the gains that its normalisation would set from the measured fine
gain and tap. The dither row gives CONTROL bit 8 as the co-simulation's boot wrote it from the preset, and the
settling run sets it on as well. The model runs on the same codes, gains, dither and step, and its phase error is
compared cycle by cycle. Its flip points
come from the model bench's flips part, which drives the TDC through the receiver and the retiming flop, as in the
loop, searched to 1/4 ps, since the loop deck's own 2 ps step moves its TDC's flips by tenths of a picosecond. With
flips from ramps the difference read 5.7, 8.3 and 12.5% (CI run of 0c5704b). The settling run starts 10 taps late
with the fine code 6 codes off, lasts 100 reference cycles, and must hold the lock flag and TRACK through its last 20.
The track bench (`make track`, outside CI) runs the transistor loop with the dither on until lock and its hold, from the
match and from 6 fine codes below it, and doc/track.md records its runs.

On the ring of unit instances, with the wire loads doubled, the agreement at ff read 6.54% (`signoff sim` of 07ab60b
with `--at wscale=2`), and with the loop deck at a 1 ps step 1.84% (`signoff sim` at c481c83).

## Calibration, loop dynamics and jitter (model bench)

{model_table_}

{model_text}

## Logic (logic bench and flow)

{logic_text}

{flow_table}

## Blocks

{blocks_table}

{blocks_text}

## Phase spacing under mismatch (phase bench, ss)

{phase_table}

{phase_text}

## Plots

{plots_section(run, name, arguments.trace, arguments.spectrum)}

## Wire loads and crossings

{wires_section(run, arguments.wires, arguments.crossings)}

## Not yet measured

Every item that signoff/pending lists, with its reason:

{pending_section(arguments.pending)}
"""
    sys.stdout.write(wrap(document))


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
