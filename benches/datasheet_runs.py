#!/usr/bin/env python3
"""IF sweep and offset drift runs for the datasheet."""

import argparse
import csv
import os
import re
import shlex
import sys
import time
from pathlib import Path

import numpy as np

import signoff_files
from config_toml import project_and_lock, write_generated
from measure import available_gain_db, check_operating_point, column, read_table, scale, tone

ROOT = Path(__file__).resolve().parents[1]
PROJECT = "signoff/ember_mixer.toml"
LIMITS = "signoff/ember_mixer.limits.toml"
SKIPPED_KEYS = {"include", "spec", "fault", "goal", "rebuilt", "bench"}

# IF sweep: tones of benches/if_sweep.sp
IF_TONES_MHZ = [250, 500, 1000, 1500, 2000, 3000, 4000, 5000]
TONE_DBM = -46
WINDOW = (3e-9, 7e-9)
IF_CORNERS = ["tt", "slow", "fast"]
IF_LEVELS = ["iref_v", "rf_bias_v", "lo_bias_v", "if_cm_v", "icc_ma", "idd_ua", "power_mw"]

# drift: trim at 27 C, then hold the code
CODES = 64
MID_CODE = 32
TRIM_TEMP = 27
DRIFT_TEMPS = [-20, 27, 85]
SAMPLES = 5
# With the PTAT loop off only the LO buffer, DAC, comparator and bias draw, about 7.5 mA.
LEAST_SUPPLY_MA = 12


def say(message):
    print(f"datasheet_runs: {message}", flush=True)


def gain_figure(megahertz):
    return f"gain_{megahertz}mhz_db"


def figures_wanted():
    return [gain_figure(megahertz) for megahertz in IF_TONES_MHZ] + ["droop_db"] + IF_LEVELS


# Configuration

def configuration(bench, figures, corners, samples=None, reason=None):
    """Return a configuration with the lock's kind, kit and corners, the project's cells and one bench."""
    document = project_and_lock(ROOT, PROJECT, LIMITS, SKIPPED_KEYS)
    document["bench"] = [bench]
    rows = []
    for figure in figures:
        row = {"name": f"{bench['name']}_{figure}", "figure": f"{bench['name']}.{figure}", "stretch": True,
               "about": f"{bench['name']} {figure}, reported for the datasheet"}
        if samples:
            row["samples"] = samples
        if corners:
            row["corners"] = corners
            row["reason"] = reason
        rows.append(row)
    document["spec"] = rows
    return document


def write_configuration(path, document):
    write_generated(path, document, "benches/datasheet_runs.py", (PROJECT, LIMITS))
    say(f"wrote {os.path.relpath(path, ROOT)}")


def run_signoff(arguments, log_path):
    """Run signoff sim, echo and keep its output, and return (exit status, wall seconds)."""
    say(shlex.join(arguments))
    start = time.monotonic()
    status = signoff_files.stream(arguments, log_path, ROOT)
    return status, time.monotonic() - start


def run_seconds(folder):
    """Return {run: seconds} for every run in folder."""
    return signoff_files.run_seconds(folder, "spec/*/*/run.sp")


# Run folders

def run_settings(folder):
    """Return (temperature, seed) from the header of a run's deck."""
    temperature = seed = None
    with open(folder / "run.sp") as handle:
        for line in handle:
            if line.lower().startswith(".temp"):
                temperature = float(line.split()[1])
            match = re.search(r"\bseed=(\d+)", line)
            if match and line.lower().startswith(".option"):
                seed = int(match.group(1))
            if not line.startswith(("*", ".")):
                break
    if temperature is None:
        raise ValueError(f"{folder / 'run.sp'} sets no temperature")
    return temperature, seed


def read_figures(path):
    """Return {name: value} from the 'name = number' lines of a log."""
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


# IF sweep

def if_sweep_gains(path):
    """Return {IF in MHz: available gain in dB} from an if_sweep.txt."""
    names, data = read_table(path)
    t = scale(names, data)
    signal = column(names, data, "if_p") - column(names, data, "if_n")
    return {megahertz: available_gain_db(abs(tone(t, signal, megahertz * 1e6, *WINDOW)), TONE_DBM)
            for megahertz in IF_TONES_MHZ}


def if_sweep_post(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_operating_point(folder)
    gains = if_sweep_gains(folder / arguments.file)
    for megahertz, gain in gains.items():
        print(f"{gain_figure(megahertz)} = {gain:.6g}", flush=True)
    print(f"droop_db = {abs(gains[4000] - gains[500]):.6g}", flush=True)


def if_sweep(arguments):
    out = ROOT / arguments.out
    config = ROOT / "build/datasheet_if_sweep.toml"
    bench = {"name": "if_sweep", "deck": "benches/if_sweep.sp",
             "post": "python3 benches/datasheet_runs.py if-sweep-post if_sweep.txt"}
    write_configuration(config, configuration(bench, figures_wanted(), None))
    out.parent.mkdir(parents=True, exist_ok=True)
    status, wall = run_signoff(
        ["signoff", "sim", os.path.relpath(config, ROOT), "if_sweep", "--corner", ",".join(arguments.corners),
         "-j", str(arguments.jobs), "--out", os.path.relpath(out, ROOT)],
        out.parent / f"{out.name}.log")
    say(f"signoff sim exit {status} after {wall:.0f} s")

    # read the gains and levels of each corner from the run logs
    rows = []
    for corner in arguments.corners:
        folder = out / "spec" / "if_sweep" / corner
        figures = {}
        for log in ("run.log", "post.log"):
            if (folder / log).is_file():
                figures.update(read_figures(folder / log))
        missing = [name for name in figures_wanted() if name not in figures]
        if missing:
            say(f"{corner}: no {', '.join(missing)} in {os.path.relpath(folder, ROOT)}")
            return 1
        rows.append((corner, figures))
    for corner, seconds in run_seconds(out).items():
        say(f"{corner}: {seconds:.0f} s")
    table = out / "if_sweep.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + figures_wanted())
        for corner, figures in rows:
            writer.writerow([corner] + [f"{figures[name]:.6g}" for name in figures_wanted()])
    for corner, figures in rows:
        gains = ", ".join(f"{megahertz / 1000:g} GHz {figures[gain_figure(megahertz)]:.2f} dB"
                          for megahertz in IF_TONES_MHZ)
        say(f"{corner}: {gains}")
    say(f"wrote {os.path.relpath(table, ROOT)}")
    return status


# Drift

def ideal_search(offsets):
    """Return the code that the two-pass search reaches with an offset-free comparator.

    offsets[k] is the IF offset at code k, and a higher code must raise it. Pass A
    clears a trial bit when the offset is above zero, pass B sees the inputs swapped
    and inverts the decision, and the result is (kA + kB + 1) / 2 as in rtl/trim_sar.sv.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (CODES,) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"need {CODES} finite offsets, one a code")
    if not offsets[-1] > offsets[0]:
        raise ValueError("the offset does not rise from code 0 to code 63")

    def one_pass(too_high):
        code = 0
        bit = MID_CODE
        while bit:
            trial = code | bit
            if not too_high(offsets[trial]):
                code = trial
            bit >>= 1
        return code

    # swap the comparator's inputs and invert its decision in pass B
    pass_a = one_pass(lambda offset: offset > 0)
    pass_b = one_pass(lambda offset: not -offset > 0)
    return (pass_a + pass_b + 1) // 2


def read_sweep(path):
    """Return the signed IF offset in mV at codes 0 to 63 from a drift.txt."""
    names, data = read_table(path)
    codes = scale(names, data)
    if len(codes) != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise ValueError(f"{path}: the sweep must hold codes 0 to {CODES - 1} once each")

    # refuse a sweep whose PTAT loop stayed off
    supply_ma = -1e3 * column(names, data, "i(vcc)")
    if np.min(supply_ma) < LEAST_SUPPLY_MA:
        raise ValueError(f"{path}: vcc draws {np.min(supply_ma):.2f} mA, under {LEAST_SUPPLY_MA} mA: "
                         "the bias loop did not start")
    return 1e3 * (column(names, data, "if_p") - column(names, data, "if_n"))


def drift_post(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    offsets = read_sweep(folder / arguments.file)
    code = ideal_search(offsets)
    print(f"search_code = {code}", flush=True)
    print(f"offset_mid_mv = {abs(offsets[MID_CODE]):.6g}", flush=True)
    print(f"residual_mv = {abs(offsets[code]):.6g}", flush=True)


def collect_sweeps(folder):
    """Return {(seed, temperature): offsets} for every run of the drift bench in folder."""
    sweeps = {}
    runs = sorted((folder / "spec" / "drift").glob("*/run.sp"))
    if not runs:
        raise ValueError(f"no drift runs under {folder}")
    for deck in runs:
        temperature, seed = run_settings(deck.parent)
        if seed is None:
            raise ValueError(f"{deck} sets no mismatch seed")
        sweeps[(seed, temperature)] = read_sweep(deck.parent / "drift.txt")
    return sweeps


def drift_table(sweeps, temperatures=DRIFT_TEMPS, trim_temperature=TRIM_TEMP):
    """Return one row a sample: seed, code, offset before trim and after it at each temperature."""
    seeds = sorted({seed for seed, _ in sweeps})
    rows = []
    for seed in seeds:
        missing = [temperature for temperature in temperatures if (seed, temperature) not in sweeps]
        if missing:
            raise ValueError(f"sample with seed {seed} has no run at {missing} C")
        code = ideal_search(sweeps[(seed, trim_temperature)])
        after = {temperature: sweeps[(seed, temperature)][code] for temperature in temperatures}
        rows.append({"seed": seed, "code": code,
                     "before_mv": sweeps[(seed, trim_temperature)][MID_CODE], "after_mv": after})
    return rows


def compare_repeat(sweeps, repeat):
    """Return the largest difference in mV between two runs of the same sample and temperature."""
    shared = set(sweeps) & set(repeat)
    if not shared:
        raise ValueError("the repeat run shares no sample and temperature with the main run")
    return max(float(np.max(np.abs(sweeps[key] - repeat[key]))) for key in shared)


def drift_markdown(rows, temperatures=DRIFT_TEMPS):
    head = ["Sample (seed)", "Code at 27 °C", "Offset at code 32, 27 °C (mV)"]
    head += [f"After trim, {temperature:g} °C (mV)" for temperature in temperatures]
    head += [f"Drift, {temperatures[0]:g} °C to {temperatures[-1]:g} °C (mV)"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for row in rows:
        after = row["after_mv"]
        cells = [str(row["seed"]), str(row["code"]), f"{row['before_mv']:+.2f}"]
        cells += [f"{after[temperature]:+.2f}" for temperature in temperatures]
        cells.append(f"{after[temperatures[-1]] - after[temperatures[0]]:+.2f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def drift(arguments):
    out = ROOT / arguments.out
    config = ROOT / "build/datasheet_drift.toml"
    bench = {"name": "drift", "deck": "benches/drift.sp",
             "post": "python3 benches/datasheet_runs.py drift-post drift.txt"}
    reason = "the drift after a trim is reported at the typical corner"
    write_configuration(config, configuration(bench, ["search_code", "offset_mid_mv", "residual_mv"],
                                              ["tt"], samples=SAMPLES, reason=reason))
    out.mkdir(parents=True, exist_ok=True)
    temperatures = ",".join(f"{temperature:g}" for temperature in DRIFT_TEMPS)
    common = ["signoff", "sim", os.path.relpath(config, ROOT), "drift", "--corner", "tt",
              "--samples", str(SAMPLES), "-j", str(arguments.jobs)]

    # run every sample at the three temperatures, then at 27 C again
    status, wall = run_signoff(common + ["--at", f"temp={temperatures}", "--out",
                                         os.path.relpath(out / "sweep", ROOT)], out / "sweep.log")
    say(f"sweep: exit {status} after {wall:.0f} s")
    repeat_status, repeat_wall = run_signoff(common + ["--at", f"temp={TRIM_TEMP}", "--out",
                                                       os.path.relpath(out / "repeat", ROOT)], out / "repeat.log")
    say(f"repeat at {TRIM_TEMP} C: exit {repeat_status} after {repeat_wall:.0f} s")
    for name in ("sweep", "repeat"):
        seconds = run_seconds(out / name)
        if seconds:
            say(f"{name}: {len(seconds)} runs, {sum(seconds.values()):.0f} s in all, "
                f"{max(seconds.values()):.0f} s longest")

    try:
        sweeps = collect_sweeps(out / "sweep")
        difference = compare_repeat(sweeps, collect_sweeps(out / "repeat"))
        rows = drift_table(sweeps)
    except (OSError, ValueError) as error:
        say(f"no drift table: {error}")
        return 1
    say(f"same sample at {TRIM_TEMP} C in two runs: largest difference {difference:.3g} mV over all codes")
    text = drift_markdown(rows)
    (out / "drift.md").write_text(text)
    print(text, end="")
    say(f"wrote {os.path.relpath(out / 'drift.md', ROOT)}")
    if difference > 1e-3:
        say("the repeat run does not reproduce the samples' mismatch")
        return 1
    return status or repeat_status


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("if-sweep", help="gain against IF frequency at tt, slow and fast")
    sweep.add_argument("--out", default="build/runs/datasheet/if_sweep")
    sweep.add_argument("--corners", type=lambda text: text.split(","), default=IF_CORNERS)
    sweep.add_argument("-j", "--jobs", type=int, default=2)
    sweep.set_defaults(handler=if_sweep)

    offset = commands.add_parser("drift", help="trimmed offset at -20 C and 85 C with the 27 C code held")
    offset.add_argument("--out", default="build/runs/datasheet/drift")
    offset.add_argument("-j", "--jobs", type=int, default=2)
    offset.set_defaults(handler=drift)

    for name, handler in (("if-sweep-post", if_sweep_post), ("drift-post", drift_post)):
        post = commands.add_parser(name, help="figures of one run, for signoff")
        post.add_argument("file", help="data file, relative to SIGNOFF_DIR")
        post.set_defaults(handler=handler)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        return arguments.handler(arguments) or 0
    except (OSError, ValueError) as error:
        sys.exit(f"datasheet_runs.py {arguments.command}: {error}")


if __name__ == "__main__":
    sys.exit(main())
