"""Reading signoff's values.csv and streaming its runs"""

import csv
import math
import re
import subprocess
import sys
from pathlib import Path


def read_values(path, skip_blank=False):
    """Return {row: {where: value}} from a values.csv, raising on anything that can't be read.

    signoff leaves a row's value blank where none was measured; with skip_blank such a line
    is passed over, otherwise it fails like any other unreadable value.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no file {path}")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise ValueError(f"{path}: header is {header}, not row,where,value,...")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            row, where, text = fields[:3]
            if skip_blank and text.strip() == "":
                continue
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {text!r} is not finite")
            if where in table.get(row, {}):
                raise ValueError(f"{path}:{number}: {row} at {where} appears twice")
            table.setdefault(row, {})[where] = value
    return table


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_figures(folder, required=True):
    """Return {name: value} from the 'name = number' lines of a run's run.log and post.log, the last
    value of each name; with required, a missing log fails."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.is_file():
            if required:
                raise ValueError(f"no {log} in {folder}")
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def stream(command, log_path, cwd):
    """Run command in cwd, echo its output and keep it in log_path; return its exit status."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            log.write(line)
        return process.wait()


def run_seconds(folder, pattern):
    """Return {run: seconds} for the run decks that pattern finds under folder, from each
    deck being written to the last file of its run."""
    seconds = {}
    for deck in sorted(Path(folder).glob(pattern)):
        last = max(path.stat().st_mtime for path in deck.parent.iterdir())
        seconds[deck.parent.name] = last - deck.stat().st_mtime
    return seconds
