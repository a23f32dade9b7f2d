#!/usr/bin/env python3
"""Plot the IF output of a chip bench run: search, hand-over and conversion."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import column, read_table, scale  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="chip.txt of a chip bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="chip bench at tt (extracted core)")
    args = parser.parse_args(argv)

    names, data = read_table(args.data)
    t = scale(names, data) * 1e9
    vif = (column(names, data, "if_p") - column(names, data, "if_n")) * 1e3

    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    axis.plot(t, vif, linewidth=0.5)
    for start, stop, label, height in ((5, 61, "search", 0.92), (61, 66.5, "hand-over", 0.04), (66.5, 69.5, "RF on", 0.92)):
        axis.axvspan(start, stop, alpha=0.08, color="grey" if label != "search" else "tab:blue")
        axis.text((start + stop) / 2, height, label, ha="center", transform=axis.get_xaxis_transform(), fontsize=8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("if_p - if_n (mV)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_chip.py: wrote {args.output}")


if __name__ == "__main__":
    main()
