#!/usr/bin/env python3
"""Electrical table of the datasheet, from a signoff run."""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import signoff_files  # noqa: E402

CONFIG = ROOT / "signoff/ember_mixer.toml"
CROSSINGS = ROOT / "doc/crossings.md"
DATASHEET = ROOT / "doc/datasheet.md"
BEGIN = "<!-- electrical table: written by doc/datasheet_table.py, edit the script, not the table -->"
END = "<!-- end of electrical table -->"
CORNERS = ["tt", "slow", "fast"]

# benches with no netlist of their own
COMMAND_SOURCES = {"model": "model", "logic": "Icarus", "flow": "OpenROAD flow"}
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted\b")
WHERE = re.compile(r"^(\w+)(?: (temp=(-?[0-9.]+)|sample (\d+)))?$")


def progress(message):
    print(f"datasheet_table.py: {message}", file=sys.stderr, flush=True)


# Configuration

def read_rows(config):
    """Return the [[spec]] rows of a configuration and its included files, and its bench table."""
    config = Path(config)
    root = config.resolve().parents[1]
    rows, benches = [], {}

    def load(path):
        try:
            document = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
        includes = document.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(root / include)
        rows.extend(document.get("spec", []))
        for bench in document.get("bench", []):
            benches[bench["name"]] = bench

    load(config)
    if not rows:
        raise ValueError(f"{config} and its includes hold no [[spec]] row")
    return rows, benches


def sense(row):
    if "min" in row:
        return "min"
    if "max" in row:
        return "max"
    return None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        return "none (reported)"
    return text + (" (stretch)" if row.get("stretch") else "")


# Run results

def read_values(path):
    """Return {row: {where: value}} from a signoff values.csv, failing on anything unreadable."""
    table = signoff_files.read_values(path)
    for row, places in table.items():
        for where in places:
            if not WHERE.match(where):
                raise ValueError(f"{path}: cannot read the place {where!r} of {row}")
    if not table:
        raise ValueError(f"{path} holds no value")
    return table


def read_report(folder):
    """Return {row: judged figure} from the run's report.json, or {} where the run has none.

    A row with a statistic (sigma over the samples, for example) is judged on that
    statistic, which only the report holds.
    """
    path = Path(folder) / "report.json"
    if not path.is_file():
        return {}
    try:
        figures = json.loads(path.read_text()).get("figures", {})
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(figures, dict):
        raise ValueError(f"{path}: figures is not a table")
    return {name.split(".", 1)[1]: value for name, value in figures.items()
            if name.startswith("spec.") and isinstance(value, (int, float))}


def values_path(folder):
    """Return the values.csv of a signoff output folder, or of its spec folder."""
    folder = Path(folder)
    for candidate in (folder / "spec" / "values.csv", folder / "values.csv"):
        if candidate.is_file():
            return candidate
    raise ValueError(f"no spec/values.csv under {folder}")


def netlist_of(folder, bench, benches):
    """Say what a bench simulated: an extracted block, the schematic, or a command's own model."""
    if bench in benches and "command" in benches[bench]:
        return COMMAND_SOURCES.get(bench, "command")
    runs = sorted(Path(folder).glob(f"spec/{bench}/*/cells.spice"))
    if not runs:
        return ""
    extracted = []
    with open(runs[0], errors="replace") as handle:
        for line in handle:
            match = EXTRACTED.match(line)
            if match:
                extracted.append(match.group(1))
    if not extracted:
        return "schematic"
    names = ", ".join("core" if name == "ember_core" else name for name in extracted)
    return f"extracted {names}"


# Crossings

def read_crossings(path):
    """Return {figure: {crossing: value}} from the per-crossing table of doc/crossings.md."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no file {path}")
    lines = path.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("| Corner |")]
    if len(starts) != 1:
        raise ValueError(f"{path}: expected one table headed '| Corner |', found {len(starts)}")
    header = [cell.strip() for cell in lines[starts[0]].strip().strip("|").split("|")]
    figures = header[1:]
    table = {figure: {} for figure in figures}
    for number in range(starts[0] + 2, len(lines)):
        line = lines[number].strip()
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number + 1}: {len(cells)} cells where the header has {len(header)}")
        corner = cells[0]
        for figure, cell in zip(figures, cells[1:]):
            if cell == "failed":
                continue
            try:
                value = float(cell.strip("*"))
            except ValueError:
                raise ValueError(f"{path}:{number + 1}: {cell!r} is not a number") from None
            table[figure][corner] = value
    if not any(table.values()):
        raise ValueError(f"{path}: the crossing table holds no value")
    return table


# Worst case

def worst(row_sense, values):
    """Return (where, value) of the worst value: least for a minimum, greatest otherwise."""
    if not values:
        return None
    if row_sense == "min":
        where = min(values, key=lambda name: values[name])
    elif row_sense == "max":
        where = max(values, key=lambda name: values[name])
    else:
        where = max(values, key=lambda name: abs(values[name]))
    return where, values[where]


def status(row, value):
    if value is None:
        return "not measured"
    if sense(row) is None:
        return "reported"
    met = value >= row["min"] if "min" in row else value <= row["max"]
    word = "met" if met else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


# Text

def number(value, count=False):
    """Four significant digits, or a whole number for a count."""
    if count and value == round(value):
        return str(int(round(value)))
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    decimals = min(4, max(0, 3 - math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def place(where):
    match = WHERE.match(where)
    corner, temperature, sample = match.group(1), match.group(3), match.group(4)
    if temperature is not None:
        return f"{corner}, {float(temperature):g} °C"
    if sample is not None:
        return f"{corner}, sample {sample}"
    return corner


def conditions(row):
    words = []
    temperatures = row.get("at", {}).get("temp")
    if temperatures:
        words.append(" / ".join(f"{temperature:g} °C" for temperature in temperatures))
    if row.get("samples"):
        words.append(f"{row['samples']} mismatch samples, least to greatest")
    if row.get("corners") and set(row["corners"]) != set(CORNERS):
        words.append(f"{', '.join(row['corners'])} only")
    return ", ".join(words) if words else "corner temperature"


def is_count(row):
    return not row.get("unit")


def corner_cell(row, found, corner):
    """Text of one corner's cell: one value, the temperature ends, or the range of the samples."""
    count = is_count(row)
    entries = {where: value for where, value in found.items() if WHERE.match(where).group(1) == corner}
    if not entries:
        return ""
    if row.get("samples"):
        values = sorted(entries.values())
        return f"{number(values[0], count)} to {number(values[-1], count)}"
    temperatures = row.get("at", {}).get("temp")
    if temperatures:
        return " / ".join(number(entries[f"{corner} temp={temperature:g}"], count)
                          if f"{corner} temp={temperature:g}" in entries else "" for temperature in temperatures)
    return " / ".join(number(value, count) for value in entries.values())


def worst_cell(row, found, judged):
    """Return (text of the Worst cell, the value that the limit judges)."""
    statistic = row.get("statistic")
    if statistic:
        if not found:
            return "not measured", None
        if row["name"] not in judged:
            return f"{statistic} not in the run's report", None
        value = judged[row["name"]]
        return f"{statistic} {number(value)}", value
    picked = worst(sense(row), found)
    if not picked:
        return "not measured", None
    return f"{number(picked[1], is_count(row))} ({place(picked[0])})", picked[1]


def table_lines(rows, benches, values, crossings, folder, judged):
    head = ["Row", "Parameter", "Limit", "Conditions"] + CORNERS
    head += ["Worst", "Worst process crossing", "Netlist", "Status"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for row in rows:
        found = values.get(row["name"], {})
        worst_text, judged_value = worst_cell(row, found, judged)
        bench = row["figure"].split(".", 1)[0]
        crossing = worst(sense(row), crossings.get(row["figure"], {}))
        cells = [row["name"], row.get("about", ""), limit_text(row), conditions(row)]
        cells += [corner_cell(row, found, corner) for corner in CORNERS]
        cells.append(worst_text)
        cells.append(f"{number(crossing[1], is_count(row))} ({crossing[0]})" if crossing else "not run")
        cells.append(netlist_of(folder, bench, benches) if found else "")
        cells.append(status(row, judged_value) if judged_value is not None or not found else "not judged here")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def block(rows, benches, values, crossings, folder, label):
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise ValueError(f"the run holds rows that the configuration lacks: {', '.join(unknown)}")
    lines = [
        BEGIN,
        "",
        f"Every figure below comes from {label}, read from the run's spec/values.csv by "
        "doc/datasheet_table.py. The worst process crossing comes from the crossing table in "
        "doc/crossings.md, which names its own runs (extracted core). In the Netlist column, "
        "'extracted core' means that the core is simulated as its layout extraction "
        "(capacitance only) and every other block as its schematic.",
        "",
    ]
    lines += table_lines(rows, benches, values, crossings, folder, read_report(folder))
    lines += ["", END]
    return "\n".join(lines) + "\n"


def insert(text, generated):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("the datasheet must hold the table's begin and end markers once each")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + generated.rstrip("\n") + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff output folder holding spec/values.csv (for example build/signoff/ember_mixer)")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it: date, commit, netlist")
    parser.add_argument("--config", default=str(CONFIG), help="configuration whose rows are listed")
    parser.add_argument("--crossings", default=str(CROSSINGS))
    parser.add_argument("--datasheet", default=str(DATASHEET), help="file whose table is replaced")
    parser.add_argument("--print", action="store_true", help="print the table and leave the datasheet alone")
    args = parser.parse_args(argv)

    try:
        rows, benches = read_rows(args.config)
        progress(f"{len(rows)} rows in {args.config}")
        path = values_path(args.run)
        values = read_values(path)
        progress(f"values of {len(values)} rows from {path}")
        crossings = read_crossings(args.crossings)
        progress(f"{len(crossings)} figures of the crossings from {args.crossings}")
        generated = block(rows, benches, values, crossings, args.run, args.label)
        if args.print:
            print(generated, end="")
            return 0
        datasheet = Path(args.datasheet)
        datasheet.write_text(insert(datasheet.read_text(), generated))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_table.py: {error}")
    progress(f"wrote the table into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
