#!/usr/bin/env python3
"""LO drive bench figures"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

LEVELS_DBM = (-6, 0, 6)
REFERENCE_DBM = 0
RF_DBM = -30.0
CONVERSION_WINDOW = (1.4e-9, 2.4e-9)
HELD_WINDOW = (0.2e-9, 1.2e-9)


def level_name(level):
    if level < 0:
        return f"minus{-level:g}"
    if level > 0:
        return f"plus{level:g}"
    return f"{level:g}"


def gain_change_db(gains):
    """Largest magnitude of a gain's difference from the gain at the reference level."""
    if REFERENCE_DBM not in gains or len(gains) < 2:
        raise BenchError(f"gains at {REFERENCE_DBM} dBm and at least one other LO level are needed")
    return max(abs(gain - gains[REFERENCE_DBM]) for level, gain in gains.items() if level != REFERENCE_DBM)


def drive_figures(folder):
    """Gain, switching factor and LO at the pair for each LO level of one run."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"no file {log}")
    try:
        model_bench.measure.check_operating_point(folder)
    except ValueError as error:
        raise BenchError(str(error)) from None
    log_text = log.read_text(errors="replace")
    model_bench.check_lo_hold(log_text, "mixing_lo_hold_v")
    held_gm = model_bench.held_transconductance(log_text)

    figures = {}
    for level in LEVELS_DBM:
        gain = model_bench.transistor_gain(folder / f"drive_conversion_{level}.txt", RF_DBM, CONVERSION_WINDOW)
        time, vin, iout, lo = model_bench.held_columns(folder / f"drive_held_{level}.txt")
        switching = model_bench.switching_factor(time, vin, iout, held_gm, HELD_WINDOW)
        try:
            lo_peak = abs(model_bench.measure.tone(time, lo, model_bench.ember_model.LO_HZ, *HELD_WINDOW))
        except ValueError as error:
            raise BenchError(f"drive_held_{level}.txt: {error}") from None
        figures[level] = {"gain_db": gain, "switching": switching, "lo_pair_v": lo_peak}
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = drive_figures(folder)
        for level, values in figures.items():
            print(f"lo_drive.py: LO {level:g} dBm: gain {values['gain_db']:.3f} dB, switching "
                  f"{values['switching']:.4f}, LO at the pair {values['lo_pair_v']:.3f} V", file=sys.stderr)
            name = level_name(level)
            model_bench.report(f"gain_{name}_db", values["gain_db"])
            model_bench.report(f"switching_{name}", values["switching"])
            model_bench.report(f"lo_pair_{name}_v", values["lo_pair_v"])
        gains = {level: values["gain_db"] for level, values in figures.items()}
        model_bench.report("gain_change_db", gain_change_db(gains))
    except BenchError as error:
        sys.exit(f"lo_drive.py: {error}")


if __name__ == "__main__":
    main()
