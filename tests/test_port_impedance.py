"""Tests of the port impedance measurement and its table."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import port_impedance  # noqa: E402

RF_PORT = complex(20, -184)
LO_PORT = complex(96, -12)


def write_wrdata(path, names, columns):
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def port_run(path, impedance, freq, emf=0.0283):
    """A 100 ohm source of this EMF into a port of this impedance, written as ngspice would."""
    t = np.arange(0, 4.05e-9, 1e-12)
    current = emf / (impedance + 100)
    voltage = current * impedance
    phase = np.exp(2j * np.pi * freq * t)
    v_diff = np.real(voltage * phase)
    # the source's branch current flows into its positive terminal, against the port current
    branch = -np.real(current * phase)
    write_wrdata(path, ["time", "v(rf_p)", "v(rf_n)", "i(vrf)"], [t, 1.2 + v_diff / 2, 1.2 - v_diff / 2, branch])


def run_measure(monkeypatch, capsys, folder, *extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    port_impedance.main(["measure", "ports.txt", "--port", "rf", "--pos", "rf_p", "--neg", "rf_n",
                         "--current", "i(vrf)", "--window", "3e-9", "4e-9", *extra])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# Return loss

def test_return_loss_by_hand():
    # 50 ohm against 100 ohm reflects a third: 9.54 dB
    assert port_impedance.return_loss_db(50) == pytest.approx(9.542, abs=0.001)
    assert port_impedance.return_loss_db(200) == pytest.approx(9.542, abs=0.001)
    # 20 - j184 ohm: |gamma| = 200.6 / 219.7
    assert port_impedance.return_loss_db(RF_PORT) == pytest.approx(0.787, abs=0.002)
    with pytest.raises(ValueError):
        port_impedance.return_loss_db(100)


# Transient reading

def test_impedance_from_a_transient(tmp_path, monkeypatch, capsys):
    port_run(tmp_path / "ports.txt", RF_PORT, 28e9)
    figures = run_measure(monkeypatch, capsys, tmp_path, "--freq", "28e9")
    assert figures["rf_run_28ghz_re_ohm"] == pytest.approx(20, abs=0.2)
    assert figures["rf_run_28ghz_im_ohm"] == pytest.approx(-184, abs=0.5)
    assert figures["rf_run_28ghz_return_loss_db"] == pytest.approx(0.787, abs=0.01)


def test_inductive_port_keeps_its_sign(tmp_path, monkeypatch, capsys):
    port_run(tmp_path / "ports.txt", complex(96, 12), 29e9)
    figures = run_measure(monkeypatch, capsys, tmp_path, "--freq", "29e9")
    assert figures["rf_run_29ghz_re_ohm"] == pytest.approx(96, abs=0.5)
    assert figures["rf_run_29ghz_im_ohm"] == pytest.approx(12, abs=0.3)


def test_missing_current_column_fails(tmp_path, monkeypatch):
    port_run(tmp_path / "ports.txt", RF_PORT, 28e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no column i\\(vlo\\)"):
        port_impedance.main(["measure", "ports.txt", "--port", "lo", "--pos", "rf_p", "--neg", "rf_n",
                             "--current", "i(vlo)", "--freq", "28e9", "--window", "3e-9", "4e-9"])


def test_garbled_data_fails(tmp_path, monkeypatch):
    port_run(tmp_path / "ports.txt", RF_PORT, 28e9)
    text = (tmp_path / "ports.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "ports.txt").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="not a number"):
        port_impedance.main(["measure", "ports.txt", "--port", "rf", "--pos", "rf_p", "--neg", "rf_n",
                             "--current", "i(vrf)", "--freq", "28e9", "--window", "3e-9", "4e-9"])


# Table

def write_corner(runs, corner, scale=1.0):
    folder = runs / "spec" / "ports" / corner
    folder.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for ghz in (27, 28, 29):
        for port, impedance in (("rf", RF_PORT * scale), ("lo", LO_PORT)):
            lines += [f"{port}_{ghz}ghz_re_ohm = {impedance.real:g}", f"{port}_{ghz}ghz_im_ohm = {impedance.imag:g}",
                      f"{port}_{ghz}ghz_return_loss_db = {port_impedance.return_loss_db(impedance):g}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    running = RF_PORT * scale + complex(3, 3)
    lower_lo = RF_PORT * scale + complex(2, 2)
    (folder / "post.log").write_text(
        f"port_impedance.py: read 1351 rows\nrf_run_28ghz_re_ohm = {running.real:g}\n"
        f"rf_run_28ghz_im_ohm = {running.imag:g}\nrf_run_28ghz_return_loss_db = 0.8\n"
        f"rf_lo26_27ghz_re_ohm = {RF_PORT.real * scale:g}\nrf_lo26_27ghz_im_ohm = {RF_PORT.imag * scale:g}\n"
        f"rf_lo26_27ghz_return_loss_db = 0.79\nrf_lo26_28ghz_re_ohm = {lower_lo.real:g}\n"
        f"rf_lo26_28ghz_im_ohm = {lower_lo.imag:g}\nrf_lo26_28ghz_return_loss_db = 0.8\n")


def test_table_of_three_corners(tmp_path):
    for corner, scale in (("tt", 1.0), ("slow", 0.95), ("fast", 1.05)):
        write_corner(tmp_path, corner, scale)
    port_impedance.main(["table", str(tmp_path)])
    text = (tmp_path / "table.md").read_text()
    assert "| RF, .ac, LO at rest | 28 | 20.0 - j184.0 ohm, 0.79 dB | 19.0 - j174.8 ohm" in text
    assert "| LO, .ac, at rest | 27 | 96.0 - j12.0 ohm" in text
    assert "| RF, transient, LO at 27 GHz | 28 | 23.0 - j181.0 ohm, 0.80 dB" in text
    assert "At tt the RF .ac reading at rest lies 0.00 ohm at 27 GHz, 4.24 ohm at 28 GHz from the transient" in text
    assert "| RF, transient, LO at 26 GHz | 27 | 20.0 - j184.0 ohm, 0.79 dB" in text
    assert "moves the 28 GHz reading by 1.41 ohm" in text


def test_table_without_a_corner_fails(tmp_path):
    write_corner(tmp_path, "tt")
    with pytest.raises(SystemExit, match="no run.log"):
        port_impedance.main(["table", str(tmp_path)])
