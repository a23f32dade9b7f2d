"""Tests of the datasheet's table writer, plots and drift runs."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet_table"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_runs  # noqa: E402
import datasheet_table  # noqa: E402
import plot_datasheet  # noqa: E402

CONFIG = CASES / "signoff/ember.toml"


def make_run(folder, values="values_a.csv", extracted=True):
    """Lay out a signoff output folder with the case's values and one run of the trim bench."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / values, spec / "values.csv")
    run = spec / "trim" / "tt_sample_1"
    run.mkdir(parents=True)
    first = "* ember_core, extracted by Magic\n" if extracted else "* bias\n"
    (run / "cells.spice").write_text("* The cells of bench trim\n" + first + ".subckt ember_core a b\n.ends\n")
    return folder


def table(folder, crossings="crossings_a.md"):
    rows, benches = datasheet_table.read_rows(CONFIG)
    values = datasheet_table.read_values(datasheet_table.values_path(folder))
    crossing = datasheet_table.read_crossings(CASES / crossings)
    text = datasheet_table.block(rows, benches, values, crossing, folder, "the test run")
    print(text)
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Row")}


# Table writer

def test_rows_come_from_the_limits_then_the_project():
    rows, benches = datasheet_table.read_rows(CONFIG)
    assert [row["name"] for row in rows] == [
        "conversion_gain", "trim_offset", "offset_before_trim", "model_gain", "trim_lsb", "comparator_offset"]
    assert "command" in benches["model"]


@pytest.mark.parametrize("values, crossings, gains, gain_where, crossing_where, sample, lsb_where", [
    ("values_a.csv", "crossings_a.md", ["15.60", "13.10", "14.00"], "slow", "ss_rb_cb_hw_lv_hot", "1", "85 °C"),
    ("values_b.csv", "crossings_b.md", ["15.60", "14.00", "13.10"], "fast", "ff_rw_cw_hb_hv_cold", "2", "-20 °C"),
])
def test_worst_in_either_order(tmp_path, values, crossings, gains, gain_where, crossing_where, sample, lsb_where):
    rows = table(make_run(tmp_path / "run", values), crossings)

    gain = rows["conversion_gain"]
    assert gain[2:4] == ["at least 12 dB", "corner temperature"]
    assert gain[4:7] == gains
    assert gain[7] == f"13.10 ({gain_where})"
    assert gain[8] == f"12.60 ({crossing_where})"
    assert gain[10] == "met"

    offset = rows["trim_offset"]
    assert offset[4] == "0.9000 to 2.200"
    assert offset[7] == f"2.200 (tt, sample {sample})"
    assert offset[8] == "not run"
    assert offset[9] == "extracted core"

    before = rows["offset_before_trim"]
    assert before[2] == "none (reported)"
    assert before[7] == f"-30.50 (tt, sample {sample})"
    assert before[10] == "reported"

    lsb = rows["trim_lsb"]
    assert lsb[3] == "-20 °C / 85 °C"
    assert lsb[7] == f"2.430 (tt, {lsb_where})"
    assert lsb[8].startswith("2.470 (")
    assert lsb[6] == ""


def test_unmeasured_row_is_marked(tmp_path):
    rows = table(make_run(tmp_path / "run"))
    assert rows["model_gain"][7:] == ["not measured", "not run", "", "not measured"]
    assert rows["model_gain"][3] == "tt only"


def test_statistic_row_is_judged_from_the_report(tmp_path):
    folder = make_run(tmp_path / "run")
    rows = table(folder)
    assert rows["comparator_offset"][4] == "-0.5000 to 1.000"
    assert rows["comparator_offset"][7:] == ["sigma not in the run's report", "not run", "", "not judged here"]
    (folder / "report.json").write_text('{"figures": {"spec.comparator_offset": 0.61, "spec.power": 45.1}}')
    rows = table(folder)
    assert rows["comparator_offset"][7] == "sigma 0.6100"
    assert rows["comparator_offset"][10] == "met"
    (folder / "report.json").write_text('{"figures": {"spec.comparator_offset": 2.61}}')
    assert table(folder)["comparator_offset"][10] == "missed"
    (folder / "report.json").write_text('{"figures": ')
    with pytest.raises(ValueError):
        table(folder)


def test_missed_limit_is_marked():
    row = {"name": "gain", "min": 12, "unit": "dB"}
    assert datasheet_table.status(row, 11.9) == "missed"
    assert datasheet_table.status(row, 12.0) == "met"
    assert datasheet_table.status({"max": 14, "stretch": True}, 15) == "missed (stretch)"


def test_schematic_run_is_named(tmp_path):
    rows = table(make_run(tmp_path / "run", extracted=False))
    assert rows["trim_offset"][9] == "schematic"
    assert datasheet_table.netlist_of(tmp_path / "run", "model", {"model": {"command": "x"}}) == "model"


def test_insert_replaces_only_the_table(tmp_path):
    text = f"# Datasheet\n\nbefore\n\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\n\nafter\n"
    new = datasheet_table.insert(text, f"{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\n")
    assert "old" not in new and "new" in new
    assert new.startswith("# Datasheet\n\nbefore\n") and new.endswith("\n\nafter\n")
    with pytest.raises(ValueError):
        datasheet_table.insert("# Datasheet without markers\n", "table")


def test_main_writes_the_datasheet(tmp_path):
    folder = make_run(tmp_path / "run")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Datasheet\n\n{datasheet_table.BEGIN}\n{datasheet_table.END}\n")
    status = datasheet_table.main([str(folder), "--label", "the test run", "--config", str(CONFIG),
                                   "--crossings", str(CASES / "crossings_a.md"), "--datasheet", str(sheet)])
    assert status == 0
    text = sheet.read_text()
    assert "the test run" in text and "| conversion_gain |" in text


def garble(folder, old, new):
    path = folder / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("row,where,value", "row;where;value"),
    ("conversion_gain,slow,13.1,dB,schematic", "conversion_gain,slow,13.1,dB"),
    ("conversion_gain,slow,13.1", "conversion_gain,slow,thirteen"),
    ("conversion_gain,slow,13.1", "conversion_gain,slow,nan"),
    ("conversion_gain,slow,", "conversion_gain,slow corner,"),
    ("conversion_gain,fast,14", "conversion_gain,slow,14"),
    ("conversion_gain,tt", "nokit_gain,tt"),
])
def test_garbled_values_fail(tmp_path, old, new):
    folder = make_run(tmp_path / "run")
    garble(folder, old, new)
    with pytest.raises(SystemExit) as stop:
        datasheet_table.main([str(folder), "--label", "x", "--config", str(CONFIG),
                              "--crossings", str(CASES / "crossings_a.md"), "--print"])
    assert stop.value.code not in (0, None)


def test_missing_values_fail(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit) as stop:
        datasheet_table.main([str(folder), "--label", "x", "--config", str(CONFIG),
                              "--crossings", str(CASES / "crossings_a.md"), "--print"])
    assert stop.value.code not in (0, None)


def test_missing_or_garbled_crossings_fail(tmp_path):
    with pytest.raises(ValueError):
        datasheet_table.read_crossings(tmp_path / "crossings.md")
    garbled = tmp_path / "garbled.md"
    garbled.write_text((CASES / "crossings_b.md").read_text().replace("| 13.4 |", "| 13,4 |"))
    with pytest.raises(ValueError):
        datasheet_table.read_crossings(garbled)
    short = tmp_path / "short.md"
    short.write_text((CASES / "crossings_b.md").read_text().replace("| 12.6 | 2.3 |", "| 12.6 |"))
    with pytest.raises(ValueError):
        datasheet_table.read_crossings(short)


def test_number_keeps_four_digits():
    assert datasheet_table.number(15.6067) == "15.61"
    assert datasheet_table.number(-35.0044) == "-35.00"
    assert datasheet_table.number(0.114338) == "0.1143"
    assert datasheet_table.number(6.4668e-05) == "6.5e-05"
    assert datasheet_table.number(1.0, count=True) == "1"


# Drift

def linear_offsets(zero_code, step=2.2):
    return step * (np.arange(datasheet_runs.CODES) - zero_code)


@pytest.mark.parametrize("zero_code, code", [(20.3, 20), (20.7, 20), (0.4, 0), (62.9, 62), (63.5, 63)])
def test_ideal_search_stops_below_zero(zero_code, code):
    assert datasheet_runs.ideal_search(linear_offsets(zero_code)) == code


def test_ideal_search_refuses_a_falling_or_short_transfer():
    with pytest.raises(ValueError):
        datasheet_runs.ideal_search(-linear_offsets(20.3))
    with pytest.raises(ValueError):
        datasheet_runs.ideal_search(linear_offsets(20.3)[:32])


def test_drift_holds_the_trim_code():
    sweeps = {
        (1, -20): linear_offsets(10.5) + 1.0,
        (1, 27): linear_offsets(10.5),
        (1, 85): linear_offsets(10.5) - 3.0,
        (2, -20): linear_offsets(40.2) - 2.0,
        (2, 27): linear_offsets(40.2),
        (2, 85): linear_offsets(40.2) + 0.5,
    }
    rows = datasheet_runs.drift_table(sweeps)
    assert [row["code"] for row in rows] == [10, 40]
    assert rows[0]["after_mv"][27] == pytest.approx(-1.1)
    assert rows[0]["after_mv"][-20] == pytest.approx(-0.1)
    assert rows[0]["after_mv"][85] == pytest.approx(-4.1)
    assert rows[1]["before_mv"] == pytest.approx(2.2 * (32 - 40.2))
    text = datasheet_runs.drift_markdown(rows)
    assert "| 1 | 10 | +47.30 | -0.10 | -1.10 | -4.10 | -4.00 |" in text


def test_drift_needs_every_temperature():
    with pytest.raises(ValueError):
        datasheet_runs.drift_table({(1, 27): linear_offsets(10.5), (1, 85): linear_offsets(10.5)})


def test_sweep_file_is_checked(tmp_path):
    codes = np.arange(datasheet_runs.CODES)
    path = tmp_path / "drift.txt"

    def write(rows, supply_a=-0.018):
        lines = ["v-sweep v(if_p) v(if_n) i(vcc)"]
        lines += [f"{code} {1.45 + 1e-3 * code:.6e} 1.48 {supply_a}" for code in rows]
        path.write_text("\n".join(lines) + "\n")

    write(codes)
    offsets = datasheet_runs.read_sweep(path)
    assert offsets[0] == pytest.approx(-30.0) and offsets[63] == pytest.approx(33.0)
    write(codes[:-1])
    with pytest.raises(ValueError):
        datasheet_runs.read_sweep(path)
    write(codes, supply_a=-0.006)
    with pytest.raises(ValueError, match="bias loop"):
        datasheet_runs.read_sweep(path)


def test_repeat_must_match():
    sweeps = {(1, 27): linear_offsets(10.5)}
    assert datasheet_runs.compare_repeat(sweeps, {(1, 27): linear_offsets(10.5)}) == 0
    assert datasheet_runs.compare_repeat(sweeps, {(1, 27): linear_offsets(10.5) + 0.25}) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        datasheet_runs.compare_repeat(sweeps, {(2, 27): linear_offsets(10.5)})


def test_run_settings_read_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 2.5 V, -20 C\n.lib x\n.option seed=3 \n.temp -20\n.param vdd=2.5\nXdut a b c\n")
    assert datasheet_runs.run_settings(tmp_path) == (-20.0, 3)


# Plots

def test_compression_missing_is_skipped_only_when_allowed(tmp_path):
    arguments = ["--if-sweep", str(tmp_path / "none"), "--dac", str(tmp_path / "none"),
                 "--compression", str(tmp_path / "compression.csv"), "--out", str(tmp_path)]
    assert plot_datasheet.main(arguments) == 1
    assert plot_datasheet.main(arguments + ["--allow-missing"]) == 0
    assert not list(tmp_path.glob("*.png"))


def test_compression_plot_and_garbled_file(tmp_path):
    path = tmp_path / "compression.csv"
    path.write_text("rf_dbm,transistor_gain_db,model_gain_db\n-40,15.6,15.5\n-30,15.5,15.4\n-20,14.4,14.6\n")
    plot_datasheet.plot_compression(path, tmp_path / "compression.png", "test")
    assert 0 < (tmp_path / "compression.png").stat().st_size < 60_000
    path.write_text("rf_dbm,transistor_gain_db\n-40,15.6\n")
    with pytest.raises(ValueError):
        plot_datasheet.read_compression(path)
    path.write_text("rf_dbm,transistor_gain_db,model_gain_db\n-40,15.6,x\n-30,15.5,15.4\n")
    with pytest.raises(ValueError):
        plot_datasheet.read_compression(path)
