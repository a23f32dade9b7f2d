#!/usr/bin/env python3
"""Short benches at the process crossings."""

import argparse
import fnmatch
import itertools
import math
import os
import re
import shlex
import sys
import time
from pathlib import Path

import signoff_files
from config_toml import project_and_lock, write_generated

ROOT = Path(__file__).resolve().parents[1]
PROJECT = "signoff/ember_mixer.toml"
LIMITS = "signoff/ember_mixer.limits.toml"
CONFIG = "build/crossings.toml"
OUT = "build/crossings"
BENCHES = ["conversion", "flatness", "dac", "vce", "lo_peak", "comparator", "offset_dc"]

# crossing axes
PROCESSES = ["tt", "ss", "ff"]
SIDES = {"b": "bcs", "w": "wcs"}
SUPPLIES = {"lv": (2.375, 1.14), "hv": (2.625, 1.26)}
TEMPERATURES = {"cold": -20, "hot": 85}

# budget at every crossing: figure, sense, bound, unit, note
BUDGET = [
    ("conversion.gain_db", "min", 12.5, "dB", ""),
    ("conversion.power_mw", "max", 60, "mW", "budget at tt only"),
    ("flatness.droop_db", "max", 2, "dB", ""),
    ("dac.range_mv", "min", 62, "mV", ""),
    ("dac.lsb_mv", "max", 2.45, "mV", ""),
    ("dac.step_min_mv", "above", 0, "mV", "monotonic"),
    ("vce.vce_max_v", "max", 1.45, "V", ""),
    ("lo_peak.tail_vce_v", "min", 0.3, "V", ""),
    ("lo_peak.lo_on_vce_v", "min", 0.3, "V", ""),
    ("lo_peak.quad_vcb_v", "min", 0, "V", ""),
    ("comparator.decisions_ok", "min", 1, "", ""),
    ("comparator.vce_max_v", "max", 1.5, "V", ""),
    ("comparator.preamp_gain", "min", 10, "", ""),
    ("comparator.tail_vds_v", "min", 0.25, "V", ""),
    ("comparator.decision_delay_ns", "max", 1.8, "ns", ""),
    ("offset_dc.if_level_v", "min", 1.2, "V", "comparator headroom"),
    ("offset_dc.offset_dc_mv", "max", None, "mV", "untrimmed, reported"),
]
SENSE_WORDS = {"min": "at least", "max": "at most", "above": "above"}
UNGATED = {"conversion.power_mw"}
SKIPPED_KEYS = {"include", "spec", "fault", "goal", "rebuilt"}


def say(message):
    print(f"crossings: {message}", flush=True)


def corners():
    """Return every crossing as {name: [[corner]] entry}."""
    found = {}
    axes = itertools.product(PROCESSES, SIDES, SIDES, SIDES, SUPPLIES, TEMPERATURES)
    for process, res, cap, hbt, supply, temperature in axes:
        name = f"{process}_r{res}_c{cap}_h{hbt}_{supply}_{temperature}"
        vdd, vlogic = SUPPLIES[supply]
        found[name] = {
            "name": name,
            "process": process,
            "res": SIDES[res],
            "cap": SIDES[cap],
            "hbt": SIDES[hbt],
            "vdd": vdd,
            "temp": TEMPERATURES[temperature],
            "params": {"vlogic": vlogic},
        }
    return found


def row_name(figure):
    return figure.replace(".", "_")


def rows():
    """Return a [[spec]] row for each figure of the budget."""
    entries = []
    for figure, sense, bound, unit, note in BUDGET:
        row = {"name": row_name(figure), "figure": figure}
        if bound is None:
            row["stretch"] = True
        else:
            row["min" if sense in ("min", "above") else "max"] = bound
        if unit:
            row["unit"] = unit
        row["about"] = f"{figure} at the process crossings" + (f", {note}" if note else "")
        entries.append(row)
    return entries


def configuration():
    """Return the crossing configuration: the project's benches and cells, the lock's kind and kit."""
    document = project_and_lock(ROOT, PROJECT, LIMITS, SKIPPED_KEYS | {"corner"})
    document["corner"] = list(corners().values())
    document["spec"] = rows()
    return document


def write_configuration(path):
    document = configuration()
    write_generated(path, document, "benches/crossings.py", (PROJECT, LIMITS))
    return document


def select(names, patterns):
    """Return the names that match any of the comma-separated names or globs, in their order."""
    if not patterns:
        return list(names)
    wanted = [pattern.strip() for pattern in patterns.split(",") if pattern.strip()]
    for pattern in wanted:
        if not fnmatch.filter(names, pattern):
            raise ValueError(f"no corner or bench matches {pattern}")
    return [name for name in names if any(fnmatch.fnmatchcase(name, pattern) for pattern in wanted)]


# results
def read_values(path):
    """Return {row: {where: value}} from a values.csv, passing over rows left blank."""
    return signoff_files.read_values(path, skip_blank=True)


def misses(sense, bound, value):
    if bound is None:
        return False
    if sense == "min":
        return value < bound
    if sense == "above":
        return value <= bound
    return value > bound


def worst(sense, values):
    """Return (corner, value) of the worst value, the first corner on a tie."""
    if not values:
        return None
    pick = min if sense in ("min", "above") else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def bench_of(figure):
    return figure.split(".", 1)[0]


RUN_LINE = re.compile(r"^(\w+) (\S+): (.*)$")
FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+)$")


def read_log(path, bench):
    """Return {row: {where: value}} from the per-run lines that signoff sim printed.

    signoff leaves values.csv empty once any run of a row fails, so the runs that
    did finish are read from these lines ('conversion ss_...: gain_db=13.2, ...').
    """
    table = {}
    with open(path) as handle:
        for line in handle:
            match = RUN_LINE.match(line.strip())
            if not match or match.group(1) != bench:
                continue
            items = [item.strip() for item in match.group(3).split(",")]
            figures = [FIGURE.match(item) for item in items]
            if not all(figures):
                continue
            for figure in figures:
                value = float(figure.group(2))
                if math.isfinite(value):
                    table.setdefault(row_name(f"{bench}.{figure.group(1)}"), {})[match.group(2)] = value
    return table


def merge(results, found):
    """Add {row: {where: value}} to results, the new values replacing the old ones."""
    for row, by_corner in found.items():
        results.setdefault(row, {}).update(by_corner)


def figure_values(results, benches):
    """Return {figure: {corner: value}} for the budget's figures of these benches."""
    return {
        figure: results.get(row_name(figure), {})
        for figure, *_ in BUDGET
        if bench_of(figure) in benches
    }


def failures(values, corner_names):
    """Return [(figure, corner)] for every selected run that left no value."""
    return [
        (figure, corner)
        for figure, by_corner in values.items()
        for corner in corner_names
        if corner not in by_corner
    ]


def budget_text(sense, bound, unit, note):
    text = "reported" if bound is None else f"{SENSE_WORDS[sense]} {bound:g} {unit}".strip()
    return f"{text} ({note})" if note and bound is not None else text


def summary(values, corner_names):
    """Return [(figure, worst value, corner, budget, status)] in budget order."""
    lines = []
    for figure, sense, bound, unit, note in BUDGET:
        if figure not in values:
            continue
        found = worst(sense, values[figure])
        missing = sum(corner not in values[figure] for corner in corner_names)
        if found is None:
            lines.append((figure, None, "", budget_text(sense, bound, unit, note), "no value"))
            continue
        corner, value = found
        if misses(sense, bound, value):
            status = "outside, not gated here" if figure in UNGATED else "miss"
        else:
            status = "reported" if bound is None else "met"
        if missing:
            status += f", {missing} runs failed"
        lines.append((figure, value, corner, budget_text(sense, bound, unit, note), status))
    return lines


def markdown(values, corner_names, command):
    lines = [
        "# Process crossings",
        "",
        f"Written by benches/crossings.py: `{command}`.",
        "",
        "| Figure | Worst | Corner | Budget | Status |",
        "|---|---|---|---|---|",
    ]
    for figure, value, corner, budget, status in summary(values, corner_names):
        shown = "" if value is None else f"{value:.4g}"
        lines.append(f"| {figure} | {shown} | {corner} | {budget} | {status} |")

    # per-corner table, misses in bold and failed runs as 'failed'
    senses = {figure: (sense, bound) for figure, sense, bound, *_ in BUDGET}
    figures = list(values)
    lines += ["", "| Corner | " + " | ".join(figures) + " |", "|---" * (len(figures) + 1) + "|"]
    for corner in corner_names:
        cells = []
        for figure in figures:
            if corner not in values[figure]:
                cells.append("failed")
                continue
            value = values[figure][corner]
            text = f"{value:.4g}"
            cells.append(f"**{text}**" if misses(*senses[figure], value) else text)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def run_bench(bench, corner_names, jobs, out):
    """Run one bench at the corners; return (exit status, [seconds a run], {row: {where: value}})."""
    folder = out / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corner_names),
               "-j", str(jobs), "--out", os.path.relpath(folder, ROOT)]
    say(f"{bench} at {len(corner_names)} corners: {shlex.join(command)}")
    start = time.monotonic()
    log_path = out / f"{bench}.log"
    status = signoff_files.stream(command, log_path, ROOT)
    wall = time.monotonic() - start
    values_path = folder / "spec" / "values.csv"
    results = {}
    try:
        results = read_values(values_path)
    except (OSError, ValueError) as error:
        say(f"{bench}: no figures read: {error}")
    merge(results, read_log(log_path, bench))
    say(f"{bench}: exit {status} after {wall:.0f} s, log in {os.path.relpath(log_path, ROOT)}")
    return status, list(signoff_files.run_seconds(folder, f"spec/{bench}/*/run.sp").values()), results


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", help="comma-separated benches or globs (default: all seven)")
    parser.add_argument("--corners", help="comma-separated corner names or globs, e.g. 'ss_*_hot'")
    parser.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("CROSSINGS_JOBS", "6")),
                        help="simulations at once (default $CROSSINGS_JOBS or 6)")
    parser.add_argument("--out", default=OUT, help=f"results folder (default {OUT})")
    parser.add_argument("--strict", action="store_true", help="exit non-zero on a budget miss too")
    parser.add_argument("--list", action="store_true", help="print the corner names and stop")
    parser.add_argument("--keep", metavar="DIR",
                        help="start from the figures that an earlier run left in DIR; this run's corners replace theirs")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    all_corners = list(corners())
    if arguments.list:
        print("\n".join(all_corners))
        return 0
    try:
        corner_names = select(all_corners, arguments.corners)
        benches = select(BENCHES, arguments.benches)
    except ValueError as error:
        say(str(error))
        return 2

    write_configuration(ROOT / CONFIG)
    say(f"wrote {CONFIG} with {len(all_corners)} corners")
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # take the figures of an earlier run first
    results, statuses, times = {}, {}, {}
    run_benches, run_corners = list(benches), list(corner_names)
    if arguments.keep:
        for bench in BENCHES:
            values_path = ROOT / arguments.keep / bench / "spec" / "values.csv"
            if not values_path.is_file():
                continue
            say(f"{bench}: figures kept from {os.path.relpath(values_path, ROOT)}")
            merge(results, read_values(values_path))
            log_path = ROOT / arguments.keep / f"{bench}.log"
            if log_path.is_file():
                merge(results, read_log(log_path, bench))
            if bench not in benches:
                benches.append(bench)
        corner_names = all_corners

    # run each bench at the selected corners
    for bench in run_benches:
        statuses[bench], times[bench], found = run_bench(bench, run_corners, arguments.jobs, out)
        merge(results, found)

    # worst of each figure
    values = figure_values(results, benches)
    failed = failures(values, corner_names)
    for figure, value, corner, budget, status in summary(values, corner_names):
        shown = "no value" if value is None else f"{value:.4g} at {corner}"
        say(f"{figure}: {shown}, budget {budget}: {status}")

    # run times, for the cost of the whole table
    for bench in times:
        seconds = times[bench]
        if not seconds:
            say(f"{bench}: no run folder, exit {statuses[bench]}")
            continue
        mean = sum(seconds) / len(seconds)
        whole = mean * len(all_corners) / 3600
        say(f"{bench}: {len(seconds)} runs, {mean:.0f} s mean and {max(seconds):.0f} s longest a run, "
            f"about {whole:.1f} CPU-h at all {len(all_corners)} corners")

    command = "python3 benches/crossings.py " + shlex.join(argv if argv is not None else sys.argv[1:])
    table_path = out / "table.md"
    table_path.write_text(markdown(values, corner_names, command.strip()))
    say(f"wrote {os.path.relpath(table_path, ROOT)}")

    # verdict
    missed = [line for line in summary(values, corner_names) if line[4].startswith("miss")]
    for figure, corner in failed:
        say(f"FAILED run: {figure} has no value at {corner}")
    if failed:
        say(f"{len(failed)} figures missing from failed runs")
        return 1
    if missed:
        say(f"{len(missed)} figures miss their budget")
        return 1 if arguments.strict else 0
    say("every figure within its budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
