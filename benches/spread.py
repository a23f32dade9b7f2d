#!/usr/bin/env python3
"""Spread of a bench's figures over signoff's mismatch samples"""

import argparse
import math
import re
import sys
from pathlib import Path

from signoff_files import run_figures

SAMPLE = re.compile(r"_sample_(\d+)$")


def progress(message):
    print(f"spread.py: {message}", file=sys.stderr, flush=True)


def sample_figures(folder, names):
    """Return {sample: {name: value}} from the run and post logs of each sample folder."""
    found = {}
    for run in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = SAMPLE.search(run.name)
        if not match:
            continue
        figures = run_figures(run, required=False)
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"{run}: no {' '.join(missing)}")
        found[int(match.group(1))] = {name: figures[name] for name in names}
    if not found:
        raise ValueError(f"no sample folders under {folder}")
    return found


def statistics(values):
    """Count, mean, sigma, extremes, median and the two largest of a list of figures."""
    ordered = sorted(values)
    count = len(ordered)
    mean = sum(ordered) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in ordered) / (count - 1)) if count > 1 else 0.0
    middle = count // 2
    median = ordered[middle] if count % 2 else (ordered[middle - 1] + ordered[middle]) / 2
    return {"count": count, "mean": mean, "sigma": sigma, "least": ordered[0], "median": median,
            "second": ordered[-2] if count > 1 else ordered[-1], "greatest": ordered[-1]}


def markdown(figures, names, limits):
    lines = ["| Figure | Samples | Mean | Sigma | Least | Median | Second largest | Largest | Over the limit |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        values = [sample[name] for sample in figures.values()]
        s = statistics(values)
        over = "" if name not in limits else str(sum(value > limits[name] for value in values))
        lines.append(f"| {name} | {s['count']} | {s['mean']:.3f} | {s['sigma']:.3f} | {s['least']:.3f} | "
                     f"{s['median']:.3f} | {s['second']:.3f} | {s['greatest']:.3f} | {over} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff's folder of one bench, holding CORNER_sample_N runs")
    parser.add_argument("--figure", action="append", required=True, help="figure to tabulate")
    parser.add_argument("--limit", action="append", default=[], help="NAME=VALUE, counts samples above it")
    parser.add_argument("--out", help="markdown table to write")
    arguments = parser.parse_args(argv)
    try:
        limits = {}
        for item in arguments.limit:
            name, _, value = item.partition("=")
            limits[name] = float(value)
        progress(f"reading {arguments.folder}")
        figures = sample_figures(arguments.folder, arguments.figure)
        table = markdown(figures, arguments.figure, limits)
    except (OSError, ValueError) as error:
        sys.exit(f"spread.py: {error}")
    print(table)
    if arguments.out:
        Path(arguments.out).write_text(table + "\n")
        progress(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
