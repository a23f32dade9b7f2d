"""Tests of the collector-emitter scan."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vce  # noqa: E402

LISTING = """\
  1471 : q.xdut.xq1.qnpn13g2 xdut.c1 xdut.b1 xdut.e1 xdut.xq1.s1 xdut.xq1.t xq1:npn13g2_nx_vbic m=1
  1473 : r.xdut.xq1.rsub xdut.xq1.s1 0 r=400
  1480 : q.xdut.xq2.qnpn13g2 xdut.c2 xdut.b2 0 xdut.xq2.s1 xdut.xq2.t xq2:npn13g2_nx_vbic m=1
"""


def write_run(folder, rows, listing=LISTING):
    names = ["time", "xdut.c1", "xdut.e1", "xdut.c2"]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "vce.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(listing)


def run(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    vce.main(["vce.txt"])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_devices_read_from_listing():
    found = vce.devices(LISTING)
    assert found == {
        "q.xdut.xq1.qnpn13g2": ("xdut.c1", "xdut.e1"),
        "q.xdut.xq2.qnpn13g2": ("xdut.c2", "0"),
    }


@pytest.mark.parametrize("first, second", [(1.2, 1.45), (1.45, 1.2)])
def test_worst_device_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    # device 1: collector minus emitter peaks at `first`; device 2 (grounded emitter) at `second`
    rows = [(0, 2.0, 0.8, 1.0), (1e-9, 2.0, 2.0 - first, second), (2e-9, 1.9, 1.0, 0.5)]
    write_run(tmp_path, rows)
    figures = run(monkeypatch, capsys, tmp_path)
    assert float(figures["vce_max_v"]) == pytest.approx(max(first, second), abs=1e-4)
    assert figures["vce_devices"] == "2"


def test_sign_of_vce(tmp_path, monkeypatch, capsys):
    # emitter above collector must not count as a large VCE
    rows = [(0, 0.5, 1.9, 0.3), (1e-9, 0.6, 1.8, 0.2)]
    write_run(tmp_path, rows)
    figures = run(monkeypatch, capsys, tmp_path)
    assert float(figures["vce_max_v"]) == pytest.approx(0.3, abs=1e-4)


def test_missing_node_fails(tmp_path, monkeypatch):
    listing = LISTING.replace("xdut.e1 xdut.xq1.s1", "xdut.e9 xdut.xq1.s1")
    write_run(tmp_path, [(0, 1, 0, 1), (1e-9, 1, 0, 1)], listing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        vce.main(["vce.txt"])


def test_no_device_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [(0, 1, 0, 1), (1e-9, 1, 0, 1)], "no devices here\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        vce.main(["vce.txt"])


def test_garbled_data_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [(0, 1, 0, 1), (1e-9, 1, 0, 1)])
    (tmp_path / "vce.txt").write_text("time xdut.c1 xdut.e1 xdut.c2\n0 1 x 1\n1e-9 1 0 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        vce.main(["vce.txt"])


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        vce.main(["vce.txt"])
