#!/usr/bin/env python3
"""Plots of the datasheet, from recorded runs."""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import plot_chip  # noqa: E402
from datasheet_table import read_values  # noqa: E402
from measure import column, read_table, scale, slot_levels  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
IF_TONES_MHZ = [250, 500, 1000, 1500, 2000, 3000, 4000, 5000]
DAC_SLOT = 2e-9
DAC_SETTLE = 1.2e-9
COMPRESSION_COLUMNS = ["rf_dbm", "transistor_gain_db", "model_gain_db"]
SIZE = (6, 3.2)


class Missing(Exception):
    """A recorded run or data file that a plot needs is not there."""


def progress(message):
    print(f"plot_datasheet.py: {message}", file=sys.stderr, flush=True)


def shown(path):
    """Path relative to the project, where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def footnote(figure, text):
    figure.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=6, color="grey")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    progress(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


# Gain against IF frequency

def if_gains(folder):
    """Return {corner: [gain in dB at each IF tone]} from an if-sweep run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"no if-sweep run: {path} is missing (make if-sweep)")
    values = read_values(path)
    gains = {}
    for corner in CORNERS:
        row = [values.get(f"if_sweep_gain_{megahertz}mhz_db", {}).get(corner) for megahertz in IF_TONES_MHZ]
        if any(gain is None for gain in row):
            raise ValueError(f"{path}: the gain at some IF tone is missing at {corner}")
        gains[corner] = row
    return gains


def plot_if_gain(folder, output, label):
    gains = if_gains(folder)
    figure, axis = plt.subplots(figsize=SIZE)
    frequencies = np.array(IF_TONES_MHZ) / 1000
    for corner, row in gains.items():
        axis.plot(frequencies, row, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    axis.axvspan(0.5, 4, color="grey", alpha=0.08, label="if_flatness band")
    axis.set_xlabel("IF frequency (GHz), LO 27 GHz")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Available-power gain into 100 ohm, 8 RF tones at -46 dBm each", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    footnote(figure, f"doc/plot_datasheet.py, {shown(folder)}, {label}")
    figure.tight_layout()
    save(figure, output)


# DAC transfer

def dac_runs(folder):
    """Return {run name: path of dac.txt} for every run of the dac bench in folder."""
    paths = list(Path(folder).glob("spec/dac/*/dac.txt"))
    if not paths:
        raise Missing(f"no dac runs under {folder} (signoff sim ... dac --out {folder})")

    # order the runs tt, slow, fast, cold end first
    def order(path):
        corner, _, temperature = path.parent.name.partition("_temp_")
        rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
        return rank, float(temperature) if temperature else 0.0, corner

    return {path.parent.name: path for path in sorted(paths, key=order)}


def dac_levels(path):
    """Return the IF offset in mV at codes 0 to 63, as the dac bench's post reads them."""
    names, data = read_table(path)
    signal = column(names, data, "if_p") - column(names, data, "if_n")
    return 1e3 * slot_levels(scale(names, data), signal, DAC_SLOT, DAC_SETTLE)


def plot_dac(folder, output, label):
    figure, axis = plt.subplots(figsize=SIZE)
    for name, path in dac_runs(folder).items():
        corner, _, temperature = name.partition("_temp_")
        levels = dac_levels(path)
        cold = temperature.startswith("-")
        text = f"{corner}, {float(temperature):g} °C" if temperature else corner
        axis.plot(np.arange(len(levels)), levels, color=COLOURS.get(corner, "black"),
                  linestyle="--" if cold else "-", linewidth=1, label=text)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("if_p - if_n (mV)")
    axis.set_title("Trim DAC transfer at the IF output, LO at rest, no mismatch", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    footnote(figure, f"doc/plot_datasheet.py, {shown(folder)}, {label}")
    figure.tight_layout()
    save(figure, output)


# Compression

def read_compression(path):
    """Return the columns of the model's compression.csv as arrays, failing on a garbled file."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path} is missing: the model's compression run (make compression) has not been made")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COMPRESSION_COLUMNS) <= set(reader.fieldnames):
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COMPRESSION_COLUMNS}")
        table = {name: [] for name in COMPRESSION_COLUMNS}
        for number, line in enumerate(reader, start=2):
            for name in COMPRESSION_COLUMNS:
                try:
                    value = float(line[name])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}:{number}: {name} {line[name]!r} is not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{number}: {name} is not finite")
                table[name].append(value)
    if len(table["rf_dbm"]) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    return {name: np.array(values) for name, values in table.items()}


def plot_compression(path, output, label):
    table = read_compression(path)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(table["rf_dbm"], table["transistor_gain_db"], marker="o", markersize=3, label="transistors")
    axis.plot(table["rf_dbm"], table["model_gain_db"], label="model")
    axis.set_xlabel("RF input power (dBm), 28 GHz")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Gain compression at tt, model against transistors", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    written = time.strftime("%Y-%m-%d %H:%M", time.gmtime(Path(path).stat().st_mtime))
    footnote(figure, f"doc/plot_datasheet.py, {shown(path)} of {written} UTC")
    figure.tight_layout()
    save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--if-sweep", default="build/runs/datasheet/if_sweep", help="output folder of make if-sweep")
    parser.add_argument("--dac", default="build/runs/datasheet/dac", help="output folder of a dac run at tt, slow and fast")
    parser.add_argument("--compression", default="build/model/compression.csv")
    parser.add_argument("--chip", help="chip bench run folder holding chip.txt; redraws doc/chip_tt.png")
    parser.add_argument("--label", default="", help="the if-sweep and dac runs, as the footnotes name them")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs")
    parser.add_argument("--allow-missing", action="store_true", help="exit 0 when a run or file is missing")
    args = parser.parse_args(argv)

    # resolve the run folders from the project root
    def here(path):
        return path if Path(path).is_absolute() else str(ROOT / path)

    out = Path(args.out)
    plots = [
        ("gain against IF frequency", plot_if_gain, here(args.if_sweep), out / "if_gain.png"),
        ("DAC transfer", plot_dac, here(args.dac), out / "dac_transfer.png"),
        ("compression", plot_compression, here(args.compression), out / "compression.png"),
    ]
    missing = failed = 0
    for name, plot, source, output in plots:
        progress(f"{name} from {source}")
        try:
            plot(source, output, args.label)
        except Missing as error:
            progress(f"skipped {name}: {error}")
            missing += 1
        except (OSError, ValueError) as error:
            progress(f"FAILED {name}: {error}")
            failed += 1

    # redraw the chip bench's waveform with plot_chip.py
    if args.chip:
        plot_chip.main([str(Path(here(args.chip)) / "chip.txt"), str(out / "chip_tt.png")])

    if failed:
        return 1
    if missing and not args.allow_missing:
        progress(f"{missing} plots skipped for missing inputs; --allow-missing accepts that")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
