#!/usr/bin/env python3
"""Noise bench of ember-mixer"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from model_bench import BenchError, report  # noqa: E402


def progress(message):
    print(f"noise_bench.py: {message}", file=sys.stderr, flush=True)


def run_bench():
    folder, header, netlist, corner = model_bench.environment()
    model_bench.write_spiceinit(folder, header)
    progress(f"noise bench, corner {corner}, runs in {folder}")

    # measure the 28 GHz path
    _, _, mixing = model_bench.switching_path(folder, header, netlist)

    # run the static noise deck
    log = model_bench.run_deck(folder, "noise", model_bench.render_bench(model_bench.NOISE_DECK, header, netlist))
    model_bench.check_lo_hold(log, "lo_hold_v")
    noise = model_bench.noise_figures(log, mixing)

    # print the figures
    report("nf_static_db", noise["nf_static_db"])
    report("nf_square_db", noise["nf_square_db"])
    report("divider_static", noise["divider_static"])
    report("divider", mixing["divider"])
    report("rf_factor", mixing["rf_factor"])
    report("switching", mixing["switching"])
    report("out_noise_nv", noise["out_noise_nv"])
    report("nf_ssb_db", noise["nf_ssb_db"])
    progress(f"ngspice took {model_bench.child_cpu():.1f} CPU-s in all")


def main():
    try:
        run_bench()
    except (BenchError, model_bench.ember_model.ModelError) as error:
        sys.exit(f"noise_bench.py: {error}")


if __name__ == "__main__":
    main()
