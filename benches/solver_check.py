#!/usr/bin/env python3
"""Solver settings of the long benches against gear, reltol 1e-4 and 1 ps."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from config_toml import toml_text

ROOT = Path(__file__).resolve().parents[1]
PROJECT = "signoff/ember_mixer.toml"
LIMITS = "signoff/ember_mixer.limits.toml"
OUT = "build/solver_check"
BENCHES = ["conversion", "trim", "chip"]
CORNER = "tt"
REFERENCE_SUFFIX = "_gear"
REFERENCE_OPTIONS = {"method": "gear", "reltol": "1e-4"}
REFERENCE_STEP = "1p"
SKIPPED_KEYS = {"include", "spec", "fault", "goal", "rebuilt", "bench", "corner"}

# figure: (largest difference allowed, unit); None compares for equality
TOLERANCES = {
    "gain_db": (0.1, "dB"),
    "offset_before_mv": (0.1, "mV"),
    "offset_after_mv": (0.1, "mV"),
    "mission_offset_mv": (0.1, "mV"),
    "found_code": (None, ""),
    "search_done": (None, ""),
    "search_sat": (None, ""),
    "power_mw": (math.inf, "mW"),
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)


def say(message):
    print(f"solver-check: {message}", flush=True)


# Deck rewriting

def reference_option_line(line):
    """Return a .option line with gear and reltol 1e-4, keeping its other settings."""
    words = line.split()
    kept = [word for word in words[1:] if word.split("=", 1)[0].lower() not in REFERENCE_OPTIONS]
    settings = [f"{key}={value}" for key, value in REFERENCE_OPTIONS.items()]
    return " ".join([words[0]] + settings + kept)


def reference_tran_line(line):
    """Return a .tran line with a 1 ps print step and a 1 ps maximum step, keeping its stop and start."""
    words = line.split()
    if len(words) < 3:
        raise ValueError(f"cannot read the .tran line {line!r}")
    start = words[3] if len(words) > 3 else "0"
    extra = [word for word in words[5:]]
    return " ".join([words[0], REFERENCE_STEP, words[2], start, REFERENCE_STEP] + extra)


def reference_deck(text):
    """Return the deck with its .option and .tran cards set to the reference solver.

    A set xtrtol line is dropped, so the reference keeps the trtol of 1 that ngspice
    gives a deck with XSPICE instances.
    """
    lines = [line for line in text.split("\n") if not re.match(r"\s*set\s+xtrtol\b", line, re.I)]
    options = trans = 0
    for number, line in enumerate(lines):
        card = line.split()[0].lower() if line.split() else ""
        if card in (".option", ".options"):
            lines[number] = reference_option_line(line)
            options += 1
        elif card == ".tran":
            lines[number] = reference_tran_line(line)
            trans += 1
    if options != 1 or trans != 1:
        raise ValueError(f"expected one .option and one .tran card, found {options} and {trans}")
    return "\n".join(lines)


# Configuration

def write_configuration(out):
    """Write a configuration with the chosen benches and their reference copies, and return its path."""
    project = tomllib.loads((ROOT / PROJECT).read_text())
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    scalars, tables = {}, {}
    for document in (limits, project):
        for key, value in document.items():
            if key in SKIPPED_KEYS:
                continue
            (tables if isinstance(value, dict) else scalars)[key] = value
    corners = [corner for corner in limits["corner"] if corner["name"] == CORNER]
    if not corners:
        raise ValueError(f"{LIMITS} has no corner {CORNER}")
    benches = {bench["name"]: bench for bench in project["bench"]}
    entries = []
    decks = out / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    for name in BENCHES:
        if name not in benches:
            raise ValueError(f"{PROJECT} has no bench {name}")
        chosen = dict(benches[name])
        reference = dict(chosen, name=name + REFERENCE_SUFFIX)
        deck = decks / f"{name}.sp"
        deck.write_text(reference_deck((ROOT / chosen["deck"]).read_text()))
        reference["deck"] = str(deck.relative_to(ROOT))
        # gear at 1 ps takes about three times as long
        reference["minutes"] = 3 * chosen.get("minutes", 30)
        entries += [chosen, reference]
    path = out / "solver_check.toml"
    header = f"# Written by benches/solver_check.py from {PROJECT} and {LIMITS}; not committed.\n"
    path.write_text(header + toml_text({**scalars, **tables, "corner": corners, "bench": entries}))
    return path


# Results

def read_figures(folder):
    """Return {name: value} from the run and post logs of one run, the last value of each name."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").split("\n"):
            match = FIGURE.match(line)
            if match and match[1] in TOLERANCES:
                figures[match[1]] = float(match[2])
    return figures


def compare(chosen, reference):
    """Return report lines and the number of figures that differ by more than allowed or are missing."""
    lines, failures = [], 0
    for name, (limit, unit) in TOLERANCES.items():
        if name not in chosen and name not in reference:
            continue
        if name not in chosen or name not in reference:
            lines.append(f"{name}: missing from the {'chosen' if name not in chosen else 'reference'} run, FAIL")
            failures += 1
            continue
        difference = chosen[name] - reference[name]
        if limit is None:
            verdict = "same" if difference == 0 else "FAIL, differs"
            failures += difference != 0
            lines.append(f"{name}: chosen {chosen[name]:g}, reference {reference[name]:g}, {verdict}")
            continue
        if math.isinf(limit):
            verdict = "reported"
        elif abs(difference) <= limit:
            verdict = f"within {limit:g} {unit}"
        else:
            verdict = f"FAIL, over {limit:g} {unit}"
            failures += 1
        lines.append(f"{name}: chosen {chosen[name]:.4f}, reference {reference[name]:.4f}, "
                     f"difference {difference:+.4f} {unit}, {verdict}")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=OUT, help="folder for the configuration, decks and runs")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SOLVER_CHECK_JOBS", "2")),
                        help="simulations at once (default 2)")
    parser.add_argument("--compare-only", action="store_true", help="read the runs of an earlier check")
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    runs = out / "runs"

    # run every bench with the chosen and the reference solver
    if not arguments.compare_only:
        out.mkdir(parents=True, exist_ok=True)
        config = write_configuration(out)
        names = [name + suffix for name in BENCHES for suffix in ("", REFERENCE_SUFFIX)]
        say(f"running {', '.join(names)} at {CORNER}, {arguments.jobs} at once (the gear chip run takes about half an hour)")
        started = time.time()
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *names, "--corner", CORNER,
                   "-j", str(arguments.jobs), "--out", str(runs.relative_to(ROOT))]
        result = subprocess.run(command, cwd=ROOT)
        say(f"simulations took {time.time() - started:.0f} s of wall time, signoff exit {result.returncode}")

    # compare the figures bench by bench
    failures = 0
    for name in BENCHES:
        chosen = read_figures(runs / "spec" / name / CORNER)
        reference = read_figures(runs / "spec" / (name + REFERENCE_SUFFIX) / CORNER)
        say(f"{name}, chosen settings against gear, reltol 1e-4, 1 ps")
        if not chosen or not reference:
            say(f"  no figures from the {'chosen' if not chosen else 'reference'} run, FAIL")
            failures += 1
            continue
        lines, missed = compare(chosen, reference)
        failures += missed
        for line in lines:
            say("  " + line)
    say("PASS" if failures == 0 else f"FAIL, {failures} figures out of tolerance or missing")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
