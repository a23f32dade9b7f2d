#!/usr/bin/env python3
"""Waveform measurements for the ember-mixer benches."""

import argparse
import math
import os
import sys

import numpy as np

POINTS_PER_PERIOD = 40
MIN_RAW_PER_PERIOD = 8
PERIOD_TOLERANCE = 1e-6
DAC_CODES = 64


def progress(message):
    print(f"measure.py: {message}", file=sys.stderr, flush=True)


# Data file

def read_table(path):
    """Return the column names and the data of an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise ValueError(f"no data file {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} data rows, too few points")
    return names, np.array(rows)


def column(names, data, name):
    """Return the column called name, or v(name), as a finite array."""
    wanted = name.lower()
    for candidate in (wanted, f"v({wanted})"):
        if candidate in names:
            values = data[:, names.index(candidate)]
            if not np.all(np.isfinite(values)):
                raise ValueError(f"column {name} holds a NaN or an infinite value")
            return values
    raise ValueError(f"no column {name} among {' '.join(names)}")


def scale(names, data):
    values = data[:, 0]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"column {names[0]} holds a NaN or an infinite value")
    if np.any(np.diff(values) < 0):
        raise ValueError(f"column {names[0]} is not in increasing order")
    return values


# Window checks

def window_points(t, t_start, t_stop):
    if not t_stop > t_start:
        raise ValueError(f"window {t_start:g} to {t_stop:g} is empty")
    span = t[-1] - t[0]
    slack = 1e-9 * span
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"window {t_start:g} to {t_stop:g} lies outside the data ({t[0]:g} to {t[-1]:g})")
    return int(np.count_nonzero((t >= t_start) & (t <= t_stop)))


def whole_periods(freq, t_start, t_stop):
    if not freq > 0:
        raise ValueError(f"frequency {freq:g} is not positive")
    periods = (t_stop - t_start) * freq
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE * periods:
        raise ValueError(f"window of {periods:.6f} periods of {freq:g} Hz is not a whole number of periods")
    return count


# Measurements

def tone(t, v, freq, t_start, t_stop):
    """Complex peak phasor of the component at freq over the window.

    The data are resampled uniformly by linear interpolation, no coarser than
    the raw points and never below 40 points per period, and a single DFT bin
    is taken. The phase is referred to t = 0.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("signal holds a NaN or an infinite value")
    periods = whole_periods(freq, t_start, t_stop)
    raw = window_points(t, t_start, t_stop)
    if raw < MIN_RAW_PER_PERIOD * periods:
        raise ValueError(f"{raw} points over {periods} periods of {freq:g} Hz, too few points")
    per_period = max(POINTS_PER_PERIOD, math.ceil(raw / periods))
    count = per_period * periods
    grid = t_start + (t_stop - t_start) * np.arange(count) / count
    samples = np.interp(grid, t, v)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid))


def mean(t, v, t_start, t_stop):
    """Time average over the window, trapezoidal on the raw points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("signal holds a NaN or an infinite value")
    window_points(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.trapezoid(values, times) / (t_stop - t_start))


def dbm(peak_volts, ohms=100):
    """Power of a sine of this peak amplitude into the load, in dBm."""
    if not peak_volts > 0:
        raise ValueError(f"amplitude {peak_volts:g} V has no power in dBm")
    return 10 * math.log10(peak_volts ** 2 / (2 * ohms) / 1e-3)


def available_gain_db(out_peak, source_dbm, load_ohms=100):
    """Output power into the load over the source's available power, in dB."""
    return dbm(out_peak, load_ohms) - source_dbm


def dac_figures(codes, volts):
    """Range, largest step and smallest step of a 6-bit DAC transfer, in mV."""
    codes = np.asarray(codes, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or codes.ndim != 1:
        raise ValueError("codes and volts differ in length")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(volts))):
        raise ValueError("DAC data hold a NaN or an infinite value")
    whole = np.round(codes)
    if np.any(np.abs(codes - whole) > 1e-6):
        raise ValueError("a DAC code is not a whole number")
    if sorted(whole.astype(int).tolist()) != list(range(DAC_CODES)):
        raise ValueError(f"DAC codes must be 0 to {DAC_CODES - 1}, each exactly once")
    transfer = volts[np.argsort(whole)]
    direction = np.sign(transfer[-1] - transfer[0])
    if direction == 0:
        raise ValueError("DAC output is the same at both end codes")
    zero = (transfer[31] + transfer[32]) / 2
    steps = np.diff(transfer) * direction
    return {
        "range_mv": 1e3 * min(abs(transfer[-1] - zero), abs(transfer[0] - zero)),
        "lsb_mv": 1e3 * float(np.max(steps)),
        "step_min_mv": 1e3 * float(np.min(steps)),
    }


# Command line

def check_operating_point(folder):
    """Refuse a run whose operating point fell back to a transient one."""
    log = os.path.join(folder, "run.log")
    if os.path.isfile(log):
        with open(log, errors="replace") as handle:
            if "Transient op" in handle.read():
                raise ValueError(f"{log}: the operating point failed and ngspice fell back to a transient one")


def load_signal(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    check_operating_point(folder)
    path = os.path.join(folder, arguments.file)
    names, data = read_table(path)
    progress(f"read {data.shape[0]} rows of {' '.join(names)} from {path}")
    signal = column(names, data, arguments.pos)
    if arguments.neg:
        signal = signal - column(names, data, arguments.neg)
    return names, data, signal


def report(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def run_gain(arguments):
    names, data, signal = load_signal(arguments)
    phasor = tone(scale(names, data), signal, arguments.freq, *arguments.window)
    report(arguments.name, available_gain_db(abs(phasor), arguments.source_dbm))


def run_level(arguments):
    names, data, signal = load_signal(arguments)
    phasor = tone(scale(names, data), signal, arguments.freq, *arguments.window)
    report(arguments.name, dbm(abs(phasor)))


def run_droop(arguments):
    names, data, signal = load_signal(arguments)
    t = scale(names, data)
    high = abs(tone(t, signal, arguments.high, *arguments.window))
    low = abs(tone(t, signal, arguments.low, *arguments.window))
    if not (high > 0 and low > 0):
        raise ValueError("a tone of the droop is absent")
    report(arguments.name, abs(20 * math.log10(high / low)))


def run_offset(arguments):
    windows = arguments.window
    labels = arguments.name or ["offset_mv"]
    if len(labels) != len(windows):
        raise ValueError(f"{len(windows)} windows but {len(labels)} names")
    names, data, signal = load_signal(arguments)
    t = scale(names, data)
    for (t_start, t_stop), label in zip(windows, labels):
        report(label, abs(1e3 * mean(t, signal, t_start, t_stop)))


def slot_levels(t, v, slot, settle):
    """Mean of each code's slot in a stepped transient, after it has settled.

    The window stops 1% of a slot short of the next code's edge.
    """
    end = 0.99 * slot
    if not 0 < settle < end:
        raise ValueError(f"settling time {settle:g} does not fit a slot of {slot:g}")
    return np.array([mean(t, v, code * slot + settle, code * slot + end) for code in range(DAC_CODES)])


def run_dac(arguments):
    names, data, signal = load_signal(arguments)
    if arguments.slot:
        codes = np.arange(DAC_CODES)
        signal = slot_levels(scale(names, data), signal, arguments.slot, arguments.settle)
    else:
        codes = column(names, data, arguments.code) if arguments.code else scale(names, data)
    for label, value in dac_figures(codes, signal).items():
        report(label, value)


def parser():
    top = argparse.ArgumentParser(prog="measure.py", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, handler, helptext):
        sub = commands.add_parser(name, help=helptext)
        sub.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR")
        sub.add_argument("--pos", required=True, help="positive column")
        sub.add_argument("--neg", help="negative column, subtracted from --pos")
        sub.set_defaults(handler=handler)
        return sub

    window = dict(nargs=2, type=float, metavar=("T0", "T1"))

    gain = command("gain", run_gain, "available-power gain into 100 ohm")
    gain.add_argument("--freq", type=float, required=True)
    gain.add_argument("--window", required=True, **window)
    gain.add_argument("--source-dbm", type=float, required=True)
    gain.add_argument("--name", default="gain_db")

    level = command("level", run_level, "tone power into 100 ohm")
    level.add_argument("--freq", type=float, required=True)
    level.add_argument("--window", required=True, **window)
    level.add_argument("--name", default="lo_dbm")

    droop = command("droop", run_droop, "gain difference between two tones")
    droop.add_argument("--low", type=float, required=True)
    droop.add_argument("--high", type=float, required=True)
    droop.add_argument("--window", required=True, **window)
    droop.add_argument("--name", default="droop_db")

    offset = command("offset", run_offset, "magnitude of the mean, in mV")
    offset.add_argument("--window", required=True, action="append", **window)
    offset.add_argument("--name", action="append")

    dac = command("dac", run_dac, "range and steps of the DAC transfer")
    dac.add_argument("--code", help="code column (default: the first column)")
    dac.add_argument("--slot", type=float, help="transient with code k held from k slot to (k + 1) slot")
    dac.add_argument("--settle", type=float, default=0.0, help="time left to settle at the start of each slot")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.handler(arguments)
    except (ValueError, OSError) as error:
        sys.exit(f"measure.py {arguments.command}: {error}")


if __name__ == "__main__":
    main()
