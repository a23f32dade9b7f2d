"""Tests of the process-crossing runner."""

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402
from config_toml import toml_text  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_every_crossing_named_once():
    found = crossings.corners()
    assert len(found) == 96
    settings = {tuple(entry[key] for key in ("process", "res", "cap", "hbt", "vdd", "temp")) for entry in found.values()}
    assert len(settings) == 96
    corner = found["ss_rb_cw_hw_lv_cold"]
    assert (corner["process"], corner["res"], corner["cap"], corner["hbt"]) == ("ss", "bcs", "wcs", "wcs")
    assert (corner["vdd"], corner["params"]["vlogic"], corner["temp"]) == (2.375, 1.14, -20)


def test_logic_supply_follows_analog_supply():
    for entry in crossings.corners().values():
        assert (entry["vdd"], entry["params"]["vlogic"]) in [(2.375, 1.14), (2.625, 1.26)]


def test_configuration_reads_back():
    document = crossings.configuration()
    assert tomllib.loads(toml_text(document)) == document
    assert document["kind"] == "models"
    assert "include" not in document
    assert {bench["name"] for bench in document["bench"]} >= set(crossings.BENCHES)
    assert {row["figure"] for row in document["spec"]} == {figure for figure, *_ in crossings.BUDGET}


def test_select_by_name_and_glob():
    names = list(crossings.corners())
    assert crossings.select(names, "tt_rb_cb_hb_lv_cold") == ["tt_rb_cb_hb_lv_cold"]
    hot_slow = crossings.select(names, "ss_*_hot")
    assert len(hot_slow) == 16 and all(name.startswith("ss_") for name in hot_slow)
    assert crossings.select(names, None) == names
    with pytest.raises(ValueError):
        crossings.select(names, "nokit_*")


@pytest.mark.parametrize("first, second", [(13.1, 11.9), (11.9, 13.1)])
def test_worst_gain_in_either_order(tmp_path, first, second):
    path = write_values(tmp_path, [
        f"conversion_gain_db,ss_rb_cb_hw_lv_hot,{first},dB,schematic",
        f"conversion_gain_db,ff_rw_cw_hb_hv_cold,{second},dB,schematic",
    ])
    values = crossings.figure_values(crossings.read_values(path), ["conversion"])
    corner, value = crossings.worst("min", values["conversion.gain_db"])
    assert value == 11.9
    assert corner == ("ss_rb_cb_hw_lv_hot" if first < second else "ff_rw_cw_hb_hv_cold")


@pytest.mark.parametrize("first, second", [(2.1, 2.6), (2.6, 2.1)])
def test_worst_step_in_either_order(tmp_path, first, second):
    path = write_values(tmp_path, [
        f"dac_lsb_mv,tt_rb_cb_hb_lv_cold,{first},mV,schematic",
        f"dac_lsb_mv,tt_rb_cb_hb_lv_hot,{second},mV,schematic",
    ])
    values = crossings.figure_values(crossings.read_values(path), ["dac"])
    corner, value = crossings.worst("max", values["dac.lsb_mv"])
    assert value == 2.6
    assert crossings.misses("max", 2.45, value)


def test_zero_step_misses_monotonic():
    assert crossings.misses("above", 0, 0.0)
    assert not crossings.misses("above", 0, 0.01)


def test_missing_figure_is_a_failure(tmp_path):
    corners = ["tt_rb_cb_hb_lv_cold", "tt_rb_cb_hb_lv_hot"]
    path = write_values(tmp_path, [
        "dac_range_mv,tt_rb_cb_hb_lv_cold,64.2,mV,schematic",
        "dac_range_mv,tt_rb_cb_hb_lv_hot,63.0,mV,schematic",
        "dac_lsb_mv,tt_rb_cb_hb_lv_cold,2.2,mV,schematic",
    ])
    values = crossings.figure_values(crossings.read_values(path), ["dac"])
    failed = crossings.failures(values, corners)
    assert ("dac.lsb_mv", "tt_rb_cb_hb_lv_hot") in failed
    assert ("dac.step_min_mv", "tt_rb_cb_hb_lv_cold") in failed
    assert ("dac.range_mv", "tt_rb_cb_hb_lv_cold") not in failed
    lines = {line[0]: line for line in crossings.summary(values, corners)}
    assert lines["dac.step_min_mv"][4] == "no value"
    assert "1 runs failed" in lines["dac.lsb_mv"][4]


def test_whole_bench_missing_is_a_failure():
    values = crossings.figure_values({}, ["conversion"])
    assert len(crossings.failures(values, ["tt_rb_cb_hb_lv_cold"])) == 2


@pytest.mark.parametrize("line", [
    "conversion_gain_db,tt_rb_cb_hb_lv_cold,12.x,dB,schematic",
    "conversion_gain_db,tt_rb_cb_hb_lv_cold,12.9",
    "conversion_gain_db,tt_rb_cb_hb_lv_cold,nan,dB,schematic",
])
def test_garbled_line_fails(tmp_path, line):
    path = write_values(tmp_path, [line])
    with pytest.raises(ValueError):
        crossings.read_values(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("figure,value\nconversion.gain_db,12.9\n")
    with pytest.raises(ValueError):
        crossings.read_values(path)


def test_table_marks_misses_and_failures(tmp_path):
    corners = ["tt_rb_cb_hb_lv_cold", "tt_rb_cb_hb_lv_hot"]
    path = write_values(tmp_path, [
        "conversion_gain_db,tt_rb_cb_hb_lv_cold,12.0,dB,schematic",
        "conversion_power_mw,tt_rb_cb_hb_lv_cold,41.0,mW,schematic",
        "conversion_power_mw,tt_rb_cb_hb_lv_hot,43.0,mW,schematic",
    ])
    values = crossings.figure_values(crossings.read_values(path), ["conversion"])
    text = crossings.markdown(values, corners, "python3 benches/crossings.py")
    assert "**12**" in text
    assert "| tt_rb_cb_hb_lv_hot | failed | 43 |" in text


def test_power_is_printed_but_not_gated(tmp_path):
    path = write_values(tmp_path, ["conversion_power_mw,ff_rb_cb_hb_hv_hot,61.5,mW,schematic"])
    values = crossings.figure_values(crossings.read_values(path), ["conversion"])
    lines = {line[0]: line for line in crossings.summary(values, ["ff_rb_cb_hb_hv_hot"])}
    assert lines["conversion.power_mw"][1:3] == (61.5, "ff_rb_cb_hb_hv_hot")
    assert not lines["conversion.power_mw"][4].startswith("miss")


def test_rerun_replaces_only_its_corners():
    results = {"dac_range_mv": {"a": 60.0, "b": 70.0}}
    crossings.merge(results, {"dac_range_mv": {"b": 65.0}, "dac_lsb_mv": {"b": 2.1}})
    assert results == {"dac_range_mv": {"a": 60.0, "b": 65.0}, "dac_lsb_mv": {"b": 2.1}}


def test_log_lines_give_the_runs_that_finished(tmp_path):
    log = tmp_path / "conversion.log"
    log.write_text(
        "conversion ss_a: pcc=50.3, power_mw=50.3, gain_db=13.15\n"
        "conversion ff_b: ngspice: Error: Transient op failed, timestep = 1.25e-22: trouble\n"
        "conversion tt_c: power_mw=41.0, gain_db=16.2\n"
        "dac ss_a: range_mv=63.0\n"
        "row conversion_gain_db, not measured: 1 of 3 runs gave no value\n"
    )
    table = crossings.read_log(log, "conversion")
    assert table["conversion_gain_db"] == {"ss_a": 13.15, "tt_c": 16.2}
    assert table["conversion_power_mw"] == {"ss_a": 50.3, "tt_c": 41.0}
    assert "dac_range_mv" not in table


def test_garbled_log_line_gives_no_figure(tmp_path):
    log = tmp_path / "dac.log"
    log.write_text("dac ss_a: range_mv=6x3, lsb_mv=2.1\n")
    assert crossings.read_log(log, "dac") == {}
