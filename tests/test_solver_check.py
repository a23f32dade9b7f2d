"""Tests of the solver comparison of the long benches."""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import solver_check  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_option_line_keeps_other_settings():
    line = solver_check.reference_option_line(".option method=trap reltol=1e-3 klu rshunt=1e9")
    assert line == ".option method=gear reltol=1e-4 klu rshunt=1e9"


def test_tran_line_keeps_stop_time():
    assert solver_check.reference_tran_line(".tran 3p 69.5n 0 3p") == ".tran 1p 69.5n 0 1p"
    assert solver_check.reference_tran_line(".tran 10p 128n") == ".tran 1p 128n 0 1p"


def test_every_long_deck_rewrites():
    for name in ("chip", "trim", "conversion"):
        text = solver_check.reference_deck((ROOT / "benches" / f"{name}.sp").read_text())
        assert ".option method=gear reltol=1e-4" in text
        assert "set xtrtol" not in text
        assert len([line for line in text.split("\n") if line.startswith(".tran 1p ")]) == 1


def test_configuration_reads_back():
    out = ROOT / "build" / "solver_check_test"
    path = solver_check.write_configuration(out)
    document = tomllib.loads(path.read_text())
    names = [bench["name"] for bench in document["bench"]]
    assert names == ["conversion", "conversion_gear", "trim", "trim_gear", "chip", "chip_gear"]
    assert [corner["name"] for corner in document["corner"]] == ["tt"]
    assert document["kind"] == "models"


def test_compare_judges_each_figure():
    chosen = {"gain_db": 14.50, "mission_offset_mv": 1.20, "found_code": 31, "power_mw": 45.0}
    reference = {"gain_db": 14.55, "mission_offset_mv": 1.35, "found_code": 31, "power_mw": 45.2}
    lines, failures = solver_check.compare(chosen, reference)
    assert failures == 1
    assert any(line.startswith("mission_offset_mv") and "FAIL" in line for line in lines)
    assert any(line.startswith("gain_db") and "within 0.1 dB" in line for line in lines)


def test_compare_fails_a_missing_or_different_code():
    lines, failures = solver_check.compare({"found_code": 31}, {"found_code": 30})
    assert failures == 1
    lines, failures = solver_check.compare({"gain_db": 14.5}, {})
    assert failures == 1


def test_figures_read_from_logs(tmp_path):
    (tmp_path / "run.log").write_text("found_code = 31\nsearch_done = 1\nlevel = 1.2\n")
    (tmp_path / "post.log").write_text("measure.py: read 100 rows\ngain_db = 14.5129\n")
    assert solver_check.read_figures(tmp_path) == {"found_code": 31.0, "search_done": 1.0, "gain_db": 14.5129}
