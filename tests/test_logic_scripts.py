"""Tests of the trim logic bench and flow report readers."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow_bench  # noqa: E402
import logic_bench  # noqa: E402

BENCH_OUTPUT = """\
trim_sar_tb: mission mode
FAIL range: offset -62.52 mV, step 1.95 mV, comparator 1.31 mV: code 63, trim_sat 0 beyond the range
trim_sar_tb: 10425 checks
checks = 10425
failures = 1
trim_sar_tb.sv:267: $finish called at 117046500 (1ps)
"""


def hold_path(slack, corner):
    return f"""\
Startpoint: rst_n (input port clocked by clk)
Endpoint: trial[4]$_DFF_PN0_ (removal check against rising-edge clock clk)
Path Group: asynchronous
Path Type: min
Corner: {corner}

                                  2.16   data arrival time
-----------------------------------------------------------------------------
                                  0.14   data required time
                                 -2.16   data arrival time
-----------------------------------------------------------------------------
                                  {slack:.2f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})

"""


def power_block(corner, total):
    return f"""\
Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.35e-04   3.91e-05   7.20e-08   4.74e-04  44.5%
----------------------------------------------------------------
Total                  7.36e-04   3.29e-04   2.37e-07   {total:.2e} 100.0%
                          69.1%      30.9%       0.0%
"""


def final_report(setup=0.07, holds=((2.05, "fast"), (0.13, "fast")), powers=(("slow", 1.06e-3), ("fast", 1.63e-3))):
    rule = "=" * 74
    dash = "-" * 74
    parts = [
        f"\n{rule}\nfinish report_tns\n{dash}\ntns max 0.00\n",
        f"\n{rule}\nfinish report_worst_slack\n{dash}\nworst slack max {setup:.2f}\n",
        f"\n{rule}\nfinish report_checks -path_delay min\n{dash}\n" + "".join(hold_path(*path) for path in holds),
        f"\n{rule}\nfinish report_checks -path_delay max\n{dash}\n" + hold_path(0.07, "slow").replace("min", "max"),
        f"\n{rule}\nfinish report_power\n{dash}\n" + "".join(power_block(*corner) for corner in powers),
    ]
    return "".join(parts)


ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 36.
[INFO DRT-0199]   Number of violations = 24.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 7110 um.
"""

METRICS = {
    "finish__design__instance__area__stdcell": 4042.48,
    "finish__design__instance__count__stdcell": 272,
    "finish__design__die__area": 20828.3,
}


def write_flow(work, report, route_log=ROUTE_LOG, metrics=METRICS):
    reports = work / "reports" / flow_bench.FLOW_PATH
    logs = work / "logs" / flow_bench.FLOW_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(report)
    (logs / "5_2_route.log").write_text(route_log)
    (logs / "6_report.json").write_text(json.dumps(metrics))


def run_flow_bench(work, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    flow_bench.main(["--work", str(work), "--no-run"])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# logic bench counts

def test_counts_read():
    assert logic_bench.read_counts(BENCH_OUTPUT) == (10425, 1)


@pytest.mark.parametrize("broken", [
    BENCH_OUTPUT.replace("failures = 1\n", ""),
    BENCH_OUTPUT.replace("checks = 10425\n", ""),
    BENCH_OUTPUT.replace("failures = 1", "failures = x"),
    BENCH_OUTPUT.replace("failures = 1", "failures = -1"),
    BENCH_OUTPUT + "failures = 0\n",
    BENCH_OUTPUT.replace("checks = 10425", "checks = 0").replace("failures = 1", "failures = 0"),
    "",
])
def test_counts_missing_or_garbled_fail(broken):
    with pytest.raises(ValueError):
        logic_bench.read_counts(broken)


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb; initial begin $display(\"checks = 1\") end\n")
    monkeypatch.setattr(logic_bench, "BENCHES", {"broken_tb": str(source)})
    with pytest.raises(SystemExit) as stop:
        logic_bench.main(["--out", str(tmp_path / "run")])
    assert stop.value.code not in (0, None)


def test_failed_checks_are_counted(tmp_path, monkeypatch, capsys):
    source = tmp_path / "counting_tb.sv"
    source.write_text(
        "module counting_tb;\n"
        "  initial begin\n"
        "    $display(\"FAIL planted\");\n"
        "    $display(\"checks = 4\");\n"
        "    $display(\"failures = 3\");\n"
        "    $finish;\n"
        "  end\n"
        "endmodule\n"
    )
    monkeypatch.setattr(logic_bench, "BENCHES", {"counting_tb": str(source)})
    logic_bench.main(["--out", str(tmp_path / "run")])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures == {"checks": "4", "failures": "3"}


# flow report readers

def test_setup_slack_read():
    assert flow_bench.setup_slack(final_report(setup=-0.32)) == pytest.approx(-0.32)


@pytest.mark.parametrize("holds", [((2.05, "fast"), (0.13, "slow")), ((0.13, "slow"), (2.05, "fast"))])
def test_hold_slack_worst_in_either_order(holds):
    assert flow_bench.hold_slack(final_report(holds=holds)) == pytest.approx(0.13)


def test_hold_slack_negative():
    report = final_report(holds=((0.40, "fast"), (-0.05, "fast")))
    assert flow_bench.hold_slack(report) == pytest.approx(-0.05)


@pytest.mark.parametrize("powers", [(("slow", 1.06e-3), ("fast", 1.63e-3)), (("fast", 1.63e-3), ("slow", 1.06e-3))])
def test_power_by_corner_in_either_order(powers):
    assert flow_bench.corner_power(final_report(powers=powers)) == pytest.approx({"slow": 1.06e-3, "fast": 1.63e-3})


def test_route_violations_last_iteration():
    assert flow_bench.route_violations(ROUTE_LOG) == 0
    assert flow_bench.route_violations(ROUTE_LOG.replace("= 0.", "= 3.")) == 3


@pytest.mark.parametrize("log", [ROUTE_LOG.replace("Complete detail routing", "stopped"),
                                 "[INFO DRT-0198] Complete detail routing.\n", ""])
def test_route_log_missing_or_garbled_fails(log):
    with pytest.raises(ValueError):
        flow_bench.route_violations(log)


@pytest.mark.parametrize("reader, report", [
    (flow_bench.setup_slack, final_report().replace("worst slack max 0.07", "worst slack max nan")),
    (flow_bench.setup_slack, final_report().replace("finish report_worst_slack", "finish report_wns")),
    (flow_bench.hold_slack, final_report().replace("slack (MET)", "slack")),
    (flow_bench.corner_power, final_report().replace("Total                  7.36e-04", "Total                  n/a")),
    (flow_bench.setup_slack, ""),
    (flow_bench.hold_slack, ""),
    (flow_bench.corner_power, ""),
])
def test_report_missing_or_garbled_fails(reader, report):
    with pytest.raises(ValueError):
        reader(report)


@pytest.mark.parametrize("setup, hold, worst", [(0.07, 0.13, 0.07), (0.30, 0.13, 0.13), (-0.20, 0.13, -0.20)])
def test_worst_of_setup_and_hold(tmp_path, capsys, monkeypatch, setup, hold, worst):
    write_flow(tmp_path, final_report(setup=setup, holds=((2.05, "fast"), (hold, "fast"))))
    figures = run_flow_bench(tmp_path, capsys, monkeypatch)
    assert float(figures["worst_slack_ns"]) == pytest.approx(worst)
    assert figures["route_violations"] == "0"
    assert float(figures["power_slow_mw"]) == pytest.approx(1.06)
    assert float(figures["power_fast_mw"]) == pytest.approx(1.63)
    assert figures["cells"] == "272"


def test_missing_report_fails(tmp_path, capsys, monkeypatch):
    write_flow(tmp_path, final_report())
    (tmp_path / "reports" / flow_bench.FLOW_PATH / "6_finish.rpt").unlink()
    with pytest.raises(SystemExit) as stop:
        run_flow_bench(tmp_path, capsys, monkeypatch)
    assert stop.value.code not in (0, None)


def test_missing_corner_fails(tmp_path, capsys, monkeypatch):
    write_flow(tmp_path, final_report(powers=(("slow", 1.06e-3),)))
    with pytest.raises(SystemExit) as stop:
        run_flow_bench(tmp_path, capsys, monkeypatch)
    assert stop.value.code not in (0, None)


def test_missing_metric_fails(tmp_path, capsys, monkeypatch):
    write_flow(tmp_path, final_report(), metrics={"finish__design__die__area": 1.0})
    with pytest.raises(SystemExit) as stop:
        run_flow_bench(tmp_path, capsys, monkeypatch)
    assert stop.value.code not in (0, None)
