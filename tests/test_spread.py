"""Tests of the mismatch spread table"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spread  # noqa: E402


def make_samples(folder, values, name="lo_dbm", log="post.log"):
    for number, value in enumerate(values, start=1):
        run = folder / f"fast_sample_{number}"
        run.mkdir(parents=True)
        (run / log).write_text(f"ngspice line\n{name} = {value}\n")


def test_known_spread(tmp_path):
    print("spread of five samples against a hand calculation")
    make_samples(tmp_path, [-40.0, -35.0, -45.0, -31.0, -50.0])
    figures = spread.sample_figures(tmp_path, ["lo_dbm"])
    stats = spread.statistics([sample["lo_dbm"] for sample in figures.values()])
    assert stats["count"] == 5 and stats["mean"] == pytest.approx(-40.2)
    # sample sigma: squares 0.04, 27.04, 23.04, 84.64 and 96.04 over 4
    assert stats["sigma"] == pytest.approx(7.596052, rel=1e-6)
    assert (stats["greatest"], stats["second"], stats["median"], stats["least"]) == (-31.0, -35.0, -40.0, -50.0)
    table = spread.markdown(figures, ["lo_dbm"], {"lo_dbm": -33.0})
    assert table.splitlines()[-1].endswith("| 1 |")


def test_order_does_not_matter(tmp_path):
    print("largest and least of unequal values in both orders")
    forward = spread.statistics([1.0, 3.0, 2.0])
    backward = spread.statistics([2.0, 3.0, 1.0])
    assert forward == backward and forward["greatest"] == 3.0 and forward["second"] == 2.0


def test_missing_figure_fails(tmp_path):
    print("a sample without the figure must fail")
    make_samples(tmp_path, [-40.0, -41.0])
    (tmp_path / "fast_sample_2" / "post.log").write_text("lo_dbm = garbled\n")
    with pytest.raises(ValueError, match="no lo_dbm"):
        spread.sample_figures(tmp_path, ["lo_dbm"])


def test_empty_folder_fails(tmp_path):
    print("a folder without samples must fail")
    with pytest.raises(ValueError, match="no sample folders"):
        spread.sample_figures(tmp_path / "absent", ["lo_dbm"])
