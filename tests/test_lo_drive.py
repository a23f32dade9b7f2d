"""Tests of the LO drive bench figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lo_drive  # noqa: E402
import model_bench  # noqa: E402

HELD_LOG = ("mixing_level_v = 2.2\nmixing_lo_hold_v = 0.377\nheld_step_a = 3.3e-4\n"
            "held_vin_v = 0.008\nheld_level_v = 2.2\nheld_zero_a = 1e-5\n")
HELD_GM = (3.3e-4 - 1e-5) / 0.008


def write_wrdata(path, names, columns):
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, amplitudes, switchings):
    """A run folder with an IF tone and a switched DC step at each LO level."""
    (folder / "run.log").write_text(HELD_LOG)
    time = np.arange(0, 3e-9 + 1e-15, 0.25e-12)
    for level, amplitude in amplitudes.items():
        half = amplitude / 2 * np.cos(2 * np.pi * 1e9 * time)
        write_wrdata(folder / f"drive_conversion_{level}.txt", ["time", "v(if_p)", "v(if_n)"],
                     [time, 1.5 + half, 1.5 - half])
    held = time[time <= 1.5e-9 + 1e-15]
    step = 0.008
    for level, switching in switchings.items():
        iout = 2 * HELD_GM * step * switching * np.sin(2 * np.pi * 27e9 * held)
        lo = 0.3 * np.sin(2 * np.pi * 27e9 * held)
        write_wrdata(folder / f"drive_held_{level}.txt", ["time", "vin", "iout", "lo"],
                     [held, step + 0 * held, iout, lo])


def test_gain_change_takes_the_larger_side():
    print("gain change against the 0 dBm gain, both signs")
    assert lo_drive.gain_change_db({-6: 15.2, 0: 16.0, 6: 16.3}) == pytest.approx(0.8, abs=1e-12)
    assert lo_drive.gain_change_db({-6: 15.9, 0: 16.0, 6: 17.1}) == pytest.approx(1.1, abs=1e-12)
    with pytest.raises(model_bench.BenchError):
        lo_drive.gain_change_db({-6: 15.2, 6: 16.3})


def test_level_names():
    print("figure names of the LO levels")
    assert [lo_drive.level_name(level) for level in (-6, 0, 6)] == ["minus6", "0", "plus6"]


def test_figures_of_a_synthetic_run(tmp_path):
    print("gains and switching factors from a synthetic run folder")
    # 0.1 V peak into 100 ohm is -13.01 dBm, 16.99 dB over -30 dBm; half the amplitude is 6.02 dB less
    write_run(tmp_path, {-6: 0.05, 0: 0.1, 6: 0.1}, {-6: 0.3, 0: 0.45, 6: 2 / math.pi})
    figures = lo_drive.drive_figures(tmp_path)
    assert figures[0]["gain_db"] == pytest.approx(16.990, abs=1e-3)
    assert figures[-6]["gain_db"] == pytest.approx(16.990 - 6.021, abs=1e-3)
    assert figures[-6]["switching"] == pytest.approx(0.3, rel=1e-3)
    assert figures[6]["switching"] == pytest.approx(2 / math.pi, rel=1e-3)
    assert figures[0]["lo_pair_v"] == pytest.approx(0.3, rel=1e-3)
    change = lo_drive.gain_change_db({level: values["gain_db"] for level, values in figures.items()})
    assert change == pytest.approx(6.021, abs=1e-3)


def test_missing_and_garbled_runs_fail(tmp_path):
    print("a missing level, a garbled table, an unheld pair and a missing log")
    with pytest.raises(model_bench.BenchError):
        lo_drive.drive_figures(tmp_path)
    write_run(tmp_path, {-6: 0.05, 0: 0.1}, {-6: 0.3, 0: 0.45, 6: 0.5})
    with pytest.raises(model_bench.BenchError):
        lo_drive.drive_figures(tmp_path)
    write_run(tmp_path, {-6: 0.05, 0: 0.1, 6: 0.1}, {-6: 0.3, 0: 0.45, 6: 0.5})
    (tmp_path / "drive_held_6.txt").write_text(" time vin iout lo\n 0 0.008 oops 0\n 1e-12 0.008 0 0\n")
    with pytest.raises(model_bench.BenchError):
        lo_drive.drive_figures(tmp_path)
    write_run(tmp_path, {-6: 0.05, 0: 0.1, 6: 0.1}, {-6: 0.3, 0: 0.45, 6: 0.5})
    (tmp_path / "run.log").write_text(HELD_LOG.replace("0.377", "2e-05"))
    with pytest.raises(model_bench.BenchError):
        lo_drive.drive_figures(tmp_path)
