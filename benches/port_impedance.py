#!/usr/bin/env python3
"""Port impedance from a transient run, and the ports table."""

import argparse
import math
import os
import sys
from pathlib import Path

from measure import check_operating_point, column, read_table, scale, tone
from signoff_files import run_figures

REFERENCE_OHMS = 100.0
CORNERS = ("tt", "slow", "fast")


def progress(message):
    print(f"port_impedance.py: {message}", file=sys.stderr, flush=True)


def ghz_label(freq):
    """28e9 gives '28ghz' and 27.5e9 '27p5ghz', for figure names."""
    return f"{freq / 1e9:g}".replace(".", "p") + "ghz"


def return_loss_db(impedance, reference=REFERENCE_OHMS):
    """Return loss in dB of a port of this complex impedance against a real reference."""
    gamma = (impedance - reference) / (impedance + reference)
    if abs(gamma) == 0:
        raise ValueError("the port is matched exactly, its return loss is infinite")
    return -20 * math.log10(abs(gamma))


def port_impedance(t, v_pos, v_neg, source_current, freq, t_start, t_stop):
    """Differential impedance at freq, pin voltage over the current into the port.

    source_current is the branch current of the source whose positive terminal feeds the
    positive pin, in ngspice's sense (into that terminal), so the port current is its negative.
    """
    voltage = tone(t, v_pos - v_neg, freq, t_start, t_stop)
    current = -tone(t, source_current, freq, t_start, t_stop)
    if abs(current) == 0:
        raise ValueError(f"no current at {freq:g} Hz")
    return voltage / current


# Measure

def run_measure(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    check_operating_point(folder)
    path = os.path.join(folder, arguments.file)
    names, data = read_table(path)
    progress(f"read {data.shape[0]} rows of {' '.join(names)} from {path}")
    t = scale(names, data)
    v_pos, v_neg = column(names, data, arguments.pos), column(names, data, arguments.neg)
    current = column(names, data, arguments.current)
    for freq in arguments.freq:
        impedance = port_impedance(t, v_pos, v_neg, current, freq, *arguments.window)
        stem = f"{arguments.port}_{arguments.tag}_{ghz_label(freq)}"
        print(f"{stem}_re_ohm = {impedance.real:.6g}", flush=True)
        print(f"{stem}_im_ohm = {impedance.imag:.6g}", flush=True)
        print(f"{stem}_return_loss_db = {return_loss_db(impedance):.6g}", flush=True)


# Table

def impedance_cell(figures, stem):
    """'20.1 - j184 ohm, 0.91 dB' for the figures under stem, or None when absent."""
    keys = [f"{stem}_re_ohm", f"{stem}_im_ohm", f"{stem}_return_loss_db"]
    if not all(key in figures for key in keys):
        return None
    real, imaginary, loss = (figures[key] for key in keys)
    sign = "-" if imaginary < 0 else "+"
    return f"{real:.1f} {sign} j{abs(imaginary):.1f} ohm, {loss:.2f} dB"


def table_rows(figures_by_corner):
    """Rows of (label, GHz, cell for each corner); a row no corner holds is left out."""
    rows = []
    for port, label in (("rf_lo26", "RF, transient, LO at 26 GHz"), ("rf_run", "RF, transient, LO at 27 GHz"),
                        ("rf", "RF, .ac, LO at rest"), ("lo_run", "LO, transient, LO running"),
                        ("lo", "LO, .ac, at rest")):
        for ghz in (27, 28, 29):
            stem = f"{port}_{ghz}ghz"
            cells = [impedance_cell(figures_by_corner[corner], stem) for corner in figures_by_corner]
            if any(cells):
                rows.append((label, ghz, [cell or "not run" for cell in cells]))
    return rows


def difference(figures, first, second):
    """Magnitude of the difference of two impedances named by their stems, in ohm, or None."""
    keys = [f"{stem}_{part}_ohm" for stem in (first, second) for part in ("re", "im")]
    if not all(key in figures for key in keys):
        return None
    values = [complex(figures[f"{stem}_re_ohm"], figures[f"{stem}_im_ohm"]) for stem in (first, second)]
    return abs(values[0] - values[1])


def running_stem(ghz):
    """The transient reading of the RF port at this frequency: LO at 27 GHz, or 26 GHz for 27 GHz."""
    return f"rf_lo26_{ghz}ghz" if ghz == 27 else f"rf_run_{ghz}ghz"


def notes(corner, figures):
    """Sentences on how far the RF readings of one corner lie apart."""
    lines = []
    apart = {ghz: difference(figures, f"rf_{ghz}ghz", running_stem(ghz)) for ghz in (27, 28, 29)}
    apart = {ghz: value for ghz, value in apart.items() if value is not None}
    if apart:
        text = ", ".join(f"{value:.2f} ohm at {ghz} GHz" for ghz, value in apart.items())
        lines.append(f"At {corner} the RF .ac reading at rest lies {text} from the transient reading.")
    moved = difference(figures, "rf_lo26_28ghz", "rf_run_28ghz")
    if moved is not None:
        lines.append(f"At {corner} moving the LO from 27 GHz to 26 GHz moves the 28 GHz reading by {moved:.2f} ohm.")
    return lines


def markdown(figures_by_corner, source):
    corners = list(figures_by_corner)
    lines = [f"| Port | GHz | {' | '.join(corners)} |", "|---|---|" + "---|" * len(corners)]
    for label, ghz, cells in table_rows(figures_by_corner):
        lines.append(f"| {label} | {ghz} | {' | '.join(cells)} |")
    lines.append("")
    lines.append("Impedances are differential. Return loss is against 100 ohm.")
    for corner, figures in figures_by_corner.items():
        lines += notes(corner, figures)
    lines.append("")
    lines.append(f"Generated by benches/port_impedance.py table from the runs in {source}, with ember_core "
                 f"simulated as its {core_view(source)}.")
    return "\n".join(lines) + "\n"


def core_view(runs):
    """'layout extraction' or 'schematic', from the netlists signoff left in the run folder."""
    netlists = Path(runs) / "netlists"
    if (netlists / "ember_core.schematic.spice").is_file():
        return "schematic"
    if (netlists / "ember_core.spice").is_file():
        return "layout extraction"
    return "netlist of unknown kind"


def run_table(arguments):
    runs = Path(arguments.runs)
    figures_by_corner = {}
    for corner in arguments.corner:
        folder = runs / "spec" / "ports" / corner
        figures = run_figures(folder)
        if impedance_cell(figures, "rf_28ghz") is None or impedance_cell(figures, "lo_28ghz") is None:
            raise ValueError(f"{folder} holds no RF or LO impedance at 28 GHz")
        progress(f"read {len(figures)} figures from {folder}")
        figures_by_corner[corner] = figures
    text = markdown(figures_by_corner, runs)
    out = Path(arguments.out or runs / "table.md")
    out.write_text(text)
    sys.stdout.write(text)
    progress(f"wrote {out}")


# Command line

def parser():
    top = argparse.ArgumentParser(prog="port_impedance.py", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    measure = commands.add_parser("measure", help="impedance and return loss from a transient")
    measure.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR")
    measure.add_argument("--port", required=True, help="figure prefix, such as rf")
    measure.add_argument("--pos", required=True, help="positive pin column")
    measure.add_argument("--neg", required=True, help="negative pin column")
    measure.add_argument("--current", required=True, help="branch current column of the source feeding --pos")
    measure.add_argument("--freq", type=float, required=True, action="append")
    measure.add_argument("--window", type=float, nargs=2, metavar=("T0", "T1"), required=True)
    measure.add_argument("--tag", default="run", help="figure name part after the port (default: run)")
    measure.set_defaults(handler=run_measure)

    table = commands.add_parser("table", help="markdown table from the corner runs of the ports bench")
    table.add_argument("runs", help="the --out folder of signoff sim")
    table.add_argument("--corner", action="append", help="corner to tabulate (default: tt, slow, fast)")
    table.add_argument("--out", help="table file (default: RUNS/table.md)")
    table.set_defaults(handler=run_table)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command == "table" and not arguments.corner:
        arguments.corner = list(CORNERS)
    try:
        arguments.handler(arguments)
    except (ValueError, OSError) as error:
        sys.exit(f"port_impedance.py {arguments.command}: {error}")


if __name__ == "__main__":
    main()
