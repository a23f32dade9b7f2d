#!/usr/bin/env python3
"""Largest collector-emitter voltage of every npn13G2 in a transient run."""

import argparse
import os
import re
import sys

import numpy as np

from measure import check_operating_point, column, read_table

DEVICE = re.compile(r"^\s*\d+\s*:\s*(q\.\S*qnpn13g2)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.IGNORECASE)
GROUND = {"0", "gnd"}


def devices(listing_text):
    """Return {device: (collector, emitter)} from an expanded ngspice listing."""
    found = {}
    for line in listing_text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, collector, _base, emitter = match.groups()
            found[name.lower()] = (collector.lower(), emitter.lower())
    if not found:
        raise ValueError("no npn13G2 device in the listing")
    return found


def node_voltage(names, data, node):
    return 0.0 if node in GROUND else column(names, data, node)


def vce_max(listing_text, names, data):
    """Return {device: largest VCE} over the run."""
    return {
        device: float(np.max(node_voltage(names, data, collector) - node_voltage(names, data, emitter)))
        for device, (collector, emitter) in devices(listing_text).items()
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file in the run folder")
    parser.add_argument("--log", default="run.log", help="ngspice log holding 'listing e'")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        check_operating_point(folder)
        with open(os.path.join(folder, args.log)) as handle:
            listing_text = handle.read()
        names, data = read_table(os.path.join(folder, args.data))
        values = vce_max(listing_text, names, data)
    except (OSError, ValueError) as error:
        sys.exit(f"vce.py: {error}")

    # list every device, worst first
    for device, value in sorted(values.items(), key=lambda item: -item[1]):
        print(f"vce.py: {value:.4f} V  {device}", file=sys.stderr)
    print(f"vce_max_v = {max(values.values()):.4f}")
    print(f"vce_devices = {len(values)}")


if __name__ == "__main__":
    main()
