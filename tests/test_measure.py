"""Tests of the bench measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_vecnames and wr_singlescale."""
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def uneven_time(t_stop, step):
    """Time points with alternating step sizes, as a variable-step transient gives."""
    steps = np.tile([0.6 * step, 1.4 * step], int(t_stop / (2 * step)) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop - 0.1 * step], t_stop)


def run_cli(monkeypatch, capsys, folder, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    measure.main([str(arg) for arg in argv])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def ramp(step_mv=2.2):
    codes = np.arange(64)
    return codes, 1e-3 * step_mv * (codes - 31.5)


# Tones

def test_tone_amplitude_phase_and_dbm():
    t = uneven_time(4e-9, 0.5e-12)
    v = 0.3 + 0.05 * np.sin(2 * np.pi * 1e9 * t) + 0.02 * np.cos(2 * np.pi * 27e9 * t)
    low = measure.tone(t, v, 1e9, 1e-9, 3e-9)
    high = measure.tone(t, v, 27e9, 1e-9, 3e-9)
    assert abs(low) == pytest.approx(0.05, rel=1e-3)
    assert math.degrees(np.angle(low)) == pytest.approx(-90, abs=0.5)
    assert abs(high) == pytest.approx(0.02, rel=2e-3)
    assert math.degrees(np.angle(high)) == pytest.approx(0, abs=0.5)
    assert measure.dbm(abs(low)) == pytest.approx(-19.03, abs=0.02)
    assert measure.mean(t, v, 1e-9, 3e-9) == pytest.approx(0.3, abs=1e-4)


def test_dbm_by_hand():
    # 0 dBm into 100 ohm is 0.447 V peak; 0.3162 V is its RMS value, so as a peak it is 3 dB less.
    assert measure.dbm(0.4472, 100) == pytest.approx(0.0, abs=0.01)
    assert measure.dbm(0.3162, 100) == pytest.approx(-3.01, abs=0.01)
    # -30 dBm available from 100 ohm is 28.28 mV peak EMF, 14.14 mV across a matched load.
    assert measure.dbm(0.01414, 100) == pytest.approx(-30.0, abs=0.01)
    assert measure.available_gain_db(0.01414, -30) == pytest.approx(0.0, abs=0.01)
    assert measure.available_gain_db(0.1414, -30) == pytest.approx(20.0, abs=0.01)
    assert measure.dbm(0.1414, 50) == pytest.approx(measure.dbm(0.1414, 100) + 3.01, abs=0.01)


def test_gain_and_level_commands(tmp_path, monkeypatch, capsys):
    t = uneven_time(5e-9, 0.5e-12)
    differential = 0.1414 * np.sin(2 * np.pi * 1e9 * t) + 0.01 * np.sin(2 * np.pi * 27e9 * t)
    write_wrdata(tmp_path / "run.txt", ["time", "v(if_p)", "v(if_n)"],
                 [t, 1.4 + differential / 2, 1.4 - differential / 2])
    gain = run_cli(monkeypatch, capsys, tmp_path, "gain", "run.txt", "--pos", "v(if_p)", "--neg", "v(if_n)",
                   "--freq", 1e9, "--window", 3e-9, 5e-9, "--source-dbm", -30, "--name", "gain_db")
    assert gain["gain_db"] == pytest.approx(20.0, abs=0.02)
    level = run_cli(monkeypatch, capsys, tmp_path, "level", "run.txt", "--pos", "if_p", "--neg", "if_n",
                    "--freq", 27e9, "--window", 3e-9, 5e-9, "--name", "lo_dbm")
    assert level["lo_dbm"] == pytest.approx(-33.01, abs=0.05)


@pytest.mark.parametrize("low_amplitude, high_amplitude", [(0.1, 0.07), (0.07, 0.1)])
def test_droop_both_orders(tmp_path, monkeypatch, capsys, low_amplitude, high_amplitude):
    t = uneven_time(4e-9, 0.5e-12)
    v = low_amplitude * np.sin(2 * np.pi * 0.5e9 * t) + high_amplitude * np.sin(2 * np.pi * 4e9 * t + 1.0)
    write_wrdata(tmp_path / "flat.txt", ["time", "v(if_p)", "v(if_n)"], [t, 1.4 + v, np.full_like(t, 1.4)])
    figures = run_cli(monkeypatch, capsys, tmp_path, "droop", "flat.txt", "--pos", "if_p", "--neg", "if_n",
                      "--low", 0.5e9, "--high", 4e9, "--window", 2e-9, 4e-9)
    assert figures["droop_db"] == pytest.approx(20 * math.log10(0.1 / 0.07), abs=0.01)


def test_offset_two_windows(tmp_path, monkeypatch, capsys):
    t = uneven_time(4e-9, 1e-12)
    ripple = 0.02 * np.sin(2 * np.pi * 27e9 * t)
    offset = np.where(t < 2e-9, 3e-3, -5e-3)
    write_wrdata(tmp_path / "trim.txt", ["time", "v(if_p)", "v(if_n)"], [t, 1.4 + offset + ripple, 1.4 + ripple])
    figures = run_cli(monkeypatch, capsys, tmp_path, "offset", "trim.txt", "--pos", "if_p", "--neg", "if_n",
                      "--window", 0.5e-9, 1.8e-9, "--name", "before_mv",
                      "--window", 2.5e-9, 3.9e-9, "--name", "after_mv")
    assert figures["before_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["after_mv"] == pytest.approx(5.0, abs=0.05)


# DAC transfer

def test_dac_ramp():
    figures = measure.dac_figures(*ramp())
    assert figures["range_mv"] == pytest.approx(69.3)
    assert figures["lsb_mv"] == pytest.approx(2.2)
    assert figures["step_min_mv"] == pytest.approx(2.2)


def test_dac_reversed_and_shuffled():
    codes, volts = ramp()
    order = np.random.default_rng(7).permutation(64)
    figures = measure.dac_figures(codes[order], -volts[order])
    assert figures["range_mv"] == pytest.approx(69.3)
    assert figures["lsb_mv"] == pytest.approx(2.2)
    assert figures["step_min_mv"] == pytest.approx(2.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_dac_non_monotonic(sign):
    codes, volts = ramp()
    volts[41:] -= 2.5e-3
    figures = measure.dac_figures(codes, sign * volts)
    assert figures["step_min_mv"] == pytest.approx(-0.3)
    assert figures["lsb_mv"] == pytest.approx(2.2)


@pytest.mark.parametrize("end", [0, 63])
@pytest.mark.parametrize("sign", [1, -1])
def test_dac_range_takes_smaller_side(end, sign):
    codes, volts = ramp()
    volts[end] -= np.sign(volts[end]) * 1e-3
    figures = measure.dac_figures(codes, sign * volts)
    assert figures["range_mv"] == pytest.approx(68.3)
    assert figures["step_min_mv"] == pytest.approx(1.2)


def test_dac_command(tmp_path, monkeypatch, capsys):
    codes, volts = ramp(2.0)
    write_wrdata(tmp_path / "dac.txt", ["v-sweep", "v(if_p)", "v(if_n)"], [codes, 1.3 + volts / 2, 1.3 - volts / 2])
    figures = run_cli(monkeypatch, capsys, tmp_path, "dac", "dac.txt", "--pos", "if_p", "--neg", "if_n")
    assert figures == pytest.approx({"range_mv": 63.0, "lsb_mv": 2.0, "step_min_mv": 2.0})


def test_dac_slots_of_a_stepped_transient(tmp_path, monkeypatch, capsys):
    # each code held 2 ns; the first 0.5 ns of a slot rings and must be left out
    slot = 2e-9
    codes, volts = ramp(2.0)
    t = np.arange(0, 64 * slot + 1e-13, 10e-12)
    index = np.minimum(np.floor(t / slot + 1e-6).astype(int), 63)
    ringing = 5e-3 * ((t - index * slot) < 0.4e-9)
    level = volts[index] + ringing
    write_wrdata(tmp_path / "dac.txt", ["time", "v(if_p)", "v(if_n)"], [t, 1.3 + level / 2, 1.3 - level / 2])
    figures = run_cli(monkeypatch, capsys, tmp_path, "dac", "dac.txt", "--pos", "if_p", "--neg", "if_n",
                      "--slot", slot, "--settle", 0.5e-9)
    assert figures == pytest.approx({"range_mv": 63.0, "lsb_mv": 2.0, "step_min_mv": 2.0}, abs=1e-3)


def test_dac_slot_settle_must_fit():
    t = np.linspace(0, 128e-9, 1000)
    with pytest.raises(ValueError):
        measure.slot_levels(t, np.zeros_like(t), 2e-9, 2e-9)


# Bad input

@pytest.mark.parametrize("codes", [np.arange(63), np.append(np.arange(63), 62), np.arange(1, 65)])
def test_dac_missing_code(codes):
    with pytest.raises(ValueError):
        measure.dac_figures(codes, 1e-3 * codes)


def test_window_not_whole_periods():
    t = uneven_time(4e-9, 1e-12)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError, match="whole number"):
        measure.tone(t, v, 1e9, 1e-9, 2.5e-9)


def test_too_few_points():
    t = np.linspace(0, 4e-9, 20)
    with pytest.raises(ValueError, match="too few"):
        measure.tone(t, np.sin(2 * np.pi * 1e9 * t), 1e9, 0, 4e-9)


def good_file(path):
    t = uneven_time(2e-9, 1e-12)
    write_wrdata(path, ["time", "v(if_p)", "v(if_n)"], [t, np.sin(2 * np.pi * 1e9 * t), 0 * t])


def test_missing_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as failure:
        run_cli(monkeypatch, capsys, tmp_path, "offset", "absent.txt", "--pos", "if_p", "--window", 0, 1e-9)
    assert failure.value.code != 0


def test_missing_column(tmp_path, monkeypatch, capsys):
    good_file(tmp_path / "run.txt")
    with pytest.raises(SystemExit) as failure:
        run_cli(monkeypatch, capsys, tmp_path, "offset", "run.txt", "--pos", "if_q", "--window", 0, 1e-9)
    assert "no column" in str(failure.value.code)


def test_garbled_number(tmp_path, monkeypatch, capsys):
    good_file(tmp_path / "run.txt")
    lines = (tmp_path / "run.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as failure:
        run_cli(monkeypatch, capsys, tmp_path, "offset", "run.txt", "--pos", "if_p", "--window", 0, 1e-9)
    assert "not a number" in str(failure.value.code)


def test_nan(tmp_path, monkeypatch, capsys):
    good_file(tmp_path / "run.txt")
    lines = (tmp_path / "run.txt").read_text().splitlines()
    fields = lines[5].split()
    fields[1] = "nan"
    lines[5] = " ".join(fields)
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as failure:
        run_cli(monkeypatch, capsys, tmp_path, "gain", "run.txt", "--pos", "if_p", "--neg", "if_n",
                "--freq", 1e9, "--window", 0, 2e-9, "--source-dbm", -30)
    assert "NaN" in str(failure.value.code)


def test_window_outside_data(tmp_path, monkeypatch, capsys):
    good_file(tmp_path / "run.txt")
    with pytest.raises(SystemExit):
        run_cli(monkeypatch, capsys, tmp_path, "level", "run.txt", "--pos", "if_p", "--neg", "if_n",
                "--freq", 1e9, "--window", 1e-9, 3e-9)


def test_command_window_not_whole_periods(tmp_path, monkeypatch, capsys):
    good_file(tmp_path / "run.txt")
    with pytest.raises(SystemExit) as failure:
        run_cli(monkeypatch, capsys, tmp_path, "level", "run.txt", "--pos", "if_p", "--neg", "if_n",
                "--freq", 1e9, "--window", 0, 1.5e-9)
    assert "whole number" in str(failure.value.code)


def test_transient_op_fallback_fails(tmp_path, monkeypatch):
    t = np.linspace(0, 2e-9, 201)
    write_wrdata(tmp_path / "run.txt", ["time", "v(if_p)", "v(if_n)"], [t, 1.3 + 0 * t, 1.3 + 0 * t])
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        measure.main(["offset", "run.txt", "--pos", "if_p", "--neg", "if_n", "--window", "0", "1e-9"])
