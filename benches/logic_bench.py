#!/usr/bin/env python3
"""Trim logic testbenches in Icarus."""

import argparse
import os
import re
import subprocess
import sys

RTL = "rtl/trim_sar.sv"
MODEL = "tests/logic/analog_side.sv"
BENCHES = {
    "trim_sar_tb": "tests/logic/trim_sar_tb.sv",
    "trim_sar_reset_tb": "tests/logic/trim_sar_reset_tb.sv",
}
COUNT = re.compile(r"^(checks|failures) = (\S+)\s*$")


def read_counts(text):
    """Return (checks, failures) from a testbench's output."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in counts:
            raise ValueError(f"'{name}' printed twice")
        if not value.isdigit():
            raise ValueError(f"'{name}' is not a count: {value}")
        counts[name] = int(value)
    for name in ("checks", "failures"):
        if name not in counts:
            raise ValueError(f"no '{name} = N' line")
    if counts["checks"] == 0:
        raise ValueError("no check ran")
    if counts["failures"] > counts["checks"]:
        raise ValueError(f"{counts['failures']} failures from {counts['checks']} checks")
    return counts["checks"], counts["failures"]


def run_bench(name, source, folder):
    """Compile and run one testbench, return (checks, failures)."""
    program = os.path.join(folder, f"{name}.vvp")
    compile_command = ["iverilog", "-g2012", "-s", name, "-o", program, RTL, MODEL, source]
    print(f"logic_bench: compiling {name}", file=sys.stderr)
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{name} did not compile:\n{result.stdout}{result.stderr}")

    print(f"logic_bench: running {name}", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name} stopped with status {result.returncode}:\n{result.stderr}")

    # list the failed checks in the run's log
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"logic_bench: {name}: {line}", file=sys.stderr)
    try:
        checks, failures = read_counts(result.stdout)
    except ValueError as error:
        raise RuntimeError(f"{name}: {error}") from error
    print(f"logic_bench: {name}: {failures} of {checks} checks failed", file=sys.stderr)
    return checks, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(folder, exist_ok=True)

    total_checks = 0
    total_failures = 0
    try:
        for name, source in BENCHES.items():
            checks, failures = run_bench(name, source, folder)
            total_checks += checks
            total_failures += failures
    except (OSError, RuntimeError) as error:
        sys.exit(f"logic_bench: {error}")

    print(f"checks = {total_checks}")
    print(f"failures = {total_failures}")


if __name__ == "__main__":
    main()
