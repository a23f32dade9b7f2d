#!/usr/bin/env python3
"""Trim logic through the stock OpenROAD flow: slack, routing, area and power."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

FLOW_PATH = os.path.join("ihp-sg13g2", "trim_sar", "base")
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def section(report_text, title):
    """Return the body of one titled section of an ORFS report."""
    pattern = re.compile(r"^=+\n\S+ " + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", re.MULTILINE | re.DOTALL)
    match = pattern.search(report_text)
    if not match:
        raise ValueError(f"no '{title}' section in the report")
    return match.group(1)


def setup_slack(report_text):
    """Worst setup (and recovery) slack in ns over every corner."""
    body = section(report_text, "report_worst_slack")
    match = re.search(r"^worst slack max " + NUMBER + r"\s*$", body, re.MULTILINE)
    if not match:
        raise ValueError("no 'worst slack max' line under report_worst_slack")
    return float(match.group(1))


def hold_slack(report_text):
    """Worst hold (and removal) slack in ns, the least over the paths listed."""
    body = section(report_text, "report_checks -path_delay min")
    slacks = [float(value) for value in re.findall(r"^\s*" + NUMBER + r"\s+slack \((?:MET|VIOLATED)\)", body, re.MULTILINE)]
    if not slacks:
        raise ValueError("no path slack under report_checks -path_delay min")
    return min(slacks)


def corner_power(report_text):
    """Return {corner: total power in W} from the report_power section."""
    body = section(report_text, "report_power")
    power = {}
    for corner, block in re.findall(r"^Corner: (\S+)\n(.*?)(?=^Corner: |\Z)", body, re.MULTILINE | re.DOTALL):
        match = re.search(r"^Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s", block, re.MULTILINE)
        if not match:
            raise ValueError(f"no Total line for corner {corner}")
        power[corner] = float(match.group(4))
    if not power:
        raise ValueError("no corner under report_power")
    return power


def route_violations(route_log):
    """Violations left by the detailed router after its last iteration."""
    if "Complete detail routing" not in route_log:
        raise ValueError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ValueError("no violation count in the route log")
    return int(counts[-1])


def read(path):
    with open(path) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join("build", "flow"), help="flow work folder")
    parser.add_argument("--no-run", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    reports = os.path.join(args.work, "reports", FLOW_PATH)
    logs = os.path.join(args.work, "logs", FLOW_PATH)

    # run the flow
    if not args.no_run:
        start = time.time()
        result = subprocess.run(["bash", "flow/run.sh"], env=dict(os.environ, FLOW_WORK=args.work))
        if result.returncode != 0:
            sys.exit("flow_bench: the flow failed")
        print(f"flow_bench: flow took {time.time() - start:.0f} s", file=sys.stderr)

    # The slack figures come from the final report of the routed design
    # (reports/.../6_finish.rpt), timed with the extracted parasitics at the
    # slow and fast corners and the SDC's 5% derate.
    try:
        final_report = read(os.path.join(reports, "6_finish.rpt"))
        route_log = read(os.path.join(logs, "5_2_route.log"))
        with open(os.path.join(logs, "6_report.json")) as handle:
            metrics = json.load(handle)
        setup = setup_slack(final_report)
        hold = hold_slack(final_report)
        violations = route_violations(route_log)
        power = corner_power(final_report)
        area = float(metrics["finish__design__instance__area__stdcell"])
        cells = int(metrics["finish__design__instance__count__stdcell"])
        die_area = float(metrics["finish__design__die__area"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"flow_bench: {error}")
    for corner in ("slow", "fast"):
        if corner not in power:
            sys.exit(f"flow_bench: no {corner} corner in the final report")

    # keep the reports with the run
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        for path in (os.path.join(reports, "6_finish.rpt"), os.path.join(logs, "6_report.json")):
            shutil.copy(path, folder)

    print(f"worst_slack_ns = {min(setup, hold):.3f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    print(f"die_area_um2 = {die_area:.1f}")
    print(f"power_slow_mw = {power['slow'] * 1e3:.3f}")
    print(f"power_fast_mw = {power['fast'] * 1e3:.3f}")


if __name__ == "__main__":
    main()
