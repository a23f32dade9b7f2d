#!/usr/bin/env python3
"""Conventional Gilbert core against the swapped one."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import signoff_files  # noqa: E402
from config_toml import project_and_lock, write_generated  # noqa: E402

PROJECT = "signoff/ember_mixer.toml"
LIMITS = "signoff/ember_mixer.limits.toml"
CONFIG = "build/conventional_core/conventional.toml"
# a reference circuit, not the product, so it runs from its own configuration and never in CI
BENCH = {
    "name": "conventional",
    "deck": "benches/conventional/conversion.sp",
    "post": ("python3 benches/measure.py gain conversion.txt --pos if_p --neg if_n --freq 1e9 --window 3e-9 5e-9 "
             "--source-dbm -30 --name swapped_gain_db && python3 benches/measure.py gain conversion.txt "
             "--pos cif_p --neg cif_n --freq 1e9 --window 3e-9 5e-9 --source-dbm -30 --name conventional_gain_db"),
}
EXTRACTION = "build/signoff/ember_core/netlists/ember_core.spice"
LAYOUT = "build/gds/ember_core.gds"
CORE = "build/conventional_core/conventional_core.spice"
PRODUCT_CORE = "cells/mixer_core.spice"
PRODUCT_IF_STAGE = "cells/if_stage.spice"
PRODUCT_EMBER_CORE = "cells/ember_core.spice"
PRODUCT_TOP = "top/ember_analog.spice"
OUT = "build/conventional"
RF_GHZ = (10, 28, 40)

# about the degeneration drop at tt, half the 5 mA tail through 20 ohm and the wiring; the bench prints the
# tail current it leaves against the product's
LIFT_V = 0.06

# the swapped core's quad emitter nodes in the extraction, and the quad emitters behind their resistors
EMITTER_NODES = {"xmix_ea": r"xmix_e[12][a-z]$", "xmix_eb": r"xmix_e[34][a-z]$"}
GROUND = {"gnd", "0"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
POINT = re.compile(r"^tt_cp_ff_(?P<cp>[-+0-9.e]+)_rf_ghz_(?P<rf>[-+0-9.e]+)$")


def say(message):
    print(f"compare.py: {message}", flush=True)


def spice_number(text):
    """Value of a SPICE number such as 1.4e-14 or 14f."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def joined_lines(text):
    """Lines of a netlist with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped.split("$")[0].strip())
    return lines


# Extracted capacitance

def node_capacitance(netlist_text, node, own_pattern=None):
    """Capacitance at node in farads: (counted total, part to ground, {other net: farads}).

    Capacitors to nets that match own_pattern are left out of the total, because those nets
    are the same node once the quad's emitter resistors are gone.
    """
    by_net = {}
    for line in joined_lines(netlist_text):
        words = line.lower().split()
        if len(words) < 4 or not words[0].startswith("c"):
            continue
        if node not in words[1:3]:
            continue
        other = words[2] if words[1] == node else words[1]
        by_net[other] = by_net.get(other, 0.0) + spice_number(words[3])
    if not by_net:
        raise ValueError(f"no capacitor at node {node}")
    counted = {net: value for net, value in by_net.items()
               if not (own_pattern and re.match(own_pattern, net))}
    ground = sum(value for net, value in counted.items() if net in GROUND)
    return sum(counted.values()), ground, by_net


def device_count(netlist_text, model):
    return sum(1 for line in joined_lines(netlist_text)
               if line.lower().startswith("x") and model in line.lower().split())


# Conventional core from the product's cells

def devices(text, subckt):
    """(ports, [(name, nets, model, parameter words)]) of one subcircuit, in netlist order."""
    ports, found, inside = None, [], False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == subckt.lower()
            if inside:
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        found.append((words[0], positional[:-1], positional[-1], parameters))
    if not found:
        raise ValueError(f"no subcircuit {subckt} with devices")
    return ports, found


def role(name):
    """The part a device of mixer_core plays, from its instance name."""
    for pattern, part in ((r"XRl[pn]", "load"), (r"XRb[pn]", "rf_base_bias"), (r"XQ[1-4][a-z]", "quad"),
                          (r"XR[1-4][a-z]", "quad_resistor"), (r"XCl[pn]", "lo_coupling"),
                          (r"XRlb[pn]", "lo_base_bias"), (r"XQL[pn]", "lo_pair"), (r"XQT|XRT", "tail")):
        if re.fullmatch(pattern, name, re.IGNORECASE):
            return part
    raise ValueError(f"mixer_core holds {name}, whose part in the conventional core is not known")


def device_line(name, nets, model, parameters):
    return " ".join([name, *nets, model, *parameters])


def conventional_core(mixer_text, core_text):
    """Netlist text of conventional_core, built from mixer_core and the if_stage line of ember_core."""
    mixer_ports, mixer = devices(mixer_text, "mixer_core")
    core_ports, core = devices(core_text, "ember_core")
    placed = {name.lower(): (nets, model) for name, nets, model, _ in core}
    if "xmix" not in placed or [net.lower() for net in placed["xmix"][0]] != [port.lower() for port in mixer_ports]:
        raise ValueError("ember_core no longer places mixer_core on nets of the same names as its ports")
    if "xif" not in placed:
        raise ValueError("ember_core places no if_stage as Xif")

    # sort the product's devices by their part
    groups = {}
    for device in mixer:
        groups.setdefault(role(device[0]), []).append(device)
    for part in ("load", "rf_base_bias", "quad", "quad_resistor", "lo_coupling", "lo_base_bias", "lo_pair", "tail"):
        if part not in groups:
            raise ValueError(f"mixer_core holds no device of part {part}")
    joins = {}
    for name, nets, _, _ in groups["quad_resistor"]:
        joins[nets[0].lower()] = nets[1]
        joins[nets[1].lower()] = nets[1]
    first_resistor = groups["quad_resistor"][0]
    per_device = sum(1 for name, *_ in groups["quad"] if re.fullmatch(r"XQ1[a-z]", name, re.IGNORECASE))
    lo_bases = {}

    def renamed(nets, mapping):
        return [mapping.get(net.lower(), net) for net in nets]

    lines = [f".subckt conventional_core {' '.join(core_ports)} params: cp=0", ""]
    lines.append("* loads")
    lines += [device_line(*device) for device in groups["load"]]
    lines += ["", "* LO coupling into the quad bases"]
    for name, nets, model, parameters in groups["lo_coupling"]:
        lo_bases[nets[1].lower()] = "lqp" if name.lower().endswith("p") else "lqn"
        lines.append(device_line(name, renamed(nets, lo_bases), model, parameters))
    quad_bases = {"rf_p": "lqp", "rf_n": "lqn"}
    lines += ["", "* quad bases at the product's quad base level"]
    lines += [device_line(name, renamed(nets, quad_bases), model, parameters)
              for name, nets, model, parameters in groups["rf_base_bias"]]
    lines += ["", "* LO quad, the product's quad devices with their emitters joined",
              "* The emitter resistors move to the RF pair: a switching quad gains no linearity from them",
              "* and would need more LO swing."]
    for name, nets, model, parameters in groups["quad"]:
        collector, base, emitter, *rest = nets
        if emitter.lower() not in joins:
            raise ValueError(f"{name} has emitter {emitter}, which no quad emitter resistor joins")
        lines.append(device_line(name, [collector, quad_bases.get(base.lower(), base), joins[emitter.lower()], *rest],
                                 model, parameters))
    common = sorted({joins[key] for key in joins})
    lines += ["", "* common-emitter nodes, with the drawn swapped core's capacitance at its quad emitters"]
    lines += [f"Cp{node} {node} gnd {{cp}}" for node in common]

    rf_bases = {base: pin for base, pin in (("lbp", "rf_p"), ("lbn", "rf_n"))}
    lines += ["", "* RF pair bases, driven by the RF pins",
              f"* They sit {LIFT_V * 1e3:g} mV above the product's LO pair base level, the drop across the degeneration,",
              "* so the tail keeps the product's VCE and current. The bench prints the tail current ratio."]
    lines.append(f"Vlift rf_base lo_bias dc {LIFT_V:g}")
    rf_bases["lo_bias"] = "rf_base"
    lines += [device_line(name, renamed(nets, rf_bases), model, parameters)
              for name, nets, model, parameters in groups["lo_base_bias"]]
    lines += ["", "* RF pair, the product's LO pair devices"]
    degenerated = []
    for name, nets, model, parameters in groups["lo_pair"]:
        collector, base, emitter, *rest = nets
        side = "dp" if name.lower().endswith("p") else "dn"
        degenerated.append((side, emitter))
        lines.append(device_line(name, [collector, rf_bases.get(base.lower(), base), side, *rest], model, parameters))
    lines += ["", f"* degeneration, {per_device} of the quad's emitter resistors a side",
              "* Each side carries half the tail through the resistance of one conducting quad device of the",
              "* product, so both cores have one transconductance and one compression point at the RF pins."]
    letters = "abcdefghijklmnopqrstuvwxyz"
    for side, tail in degenerated:
        for index in range(per_device):
            lines.append(device_line(f"XR{side}{letters[index]}", [side, tail, *first_resistor[1][2:]],
                                     first_resistor[2], first_resistor[3]))
    lines += ["", "* the product's tail"]
    lines += [device_line(*device) for device in groups["tail"]]
    nets, model = placed["xif"]
    lines += ["", "* the product's first IF stage", device_line("Xif", nets, model, []), "", ".ends conventional_core"]
    return "\n".join(lines) + "\n"


def conventional_analog(top_text):
    """Netlist text of conventional_analog: ember_analog with conventional_core in place of ember_core."""
    ports, blocks = devices(top_text, "ember_analog")
    lines = [f".subckt conventional_analog {' '.join(ports)} params: cp=0"]
    found = False
    for name, nets, model, parameters in blocks:
        if model.lower() == "ember_core":
            model, parameters, found = "conventional_core", ["cp={cp}"], True
        lines.append(device_line(name, nets, model, parameters))
    if not found:
        raise ValueError("ember_analog places no ember_core")
    lines.append(".ends conventional_analog")
    return "\n".join(lines) + "\n"


def write_conventional(root):
    """Write build/conventional_core/conventional_core.spice from the product's cells as they are now."""
    text = "\n".join([
        "* Conventional Gilbert core, a reference for the swapped core",
        f"* Generated by benches/conventional/compare.py from {PRODUCT_CORE}, {PRODUCT_EMBER_CORE} and",
        f"* {PRODUCT_TOP}; make conventional writes it again before every run. Never a product cell.",
        "",
        conventional_core((root / PRODUCT_CORE).read_text(), (root / PRODUCT_EMBER_CORE).read_text()),
        "* ember_analog with the conventional core in place of ember_core",
        conventional_analog((root / PRODUCT_TOP).read_text())])
    (root / CORE).parent.mkdir(parents=True, exist_ok=True)
    (root / CORE).write_text(text)
    return text


# Figures and table

def collect(out):
    """{(RF GHz, Cp fF): figures} from the runs of the conventional bench under out."""
    points = {}
    for folder in sorted((Path(out) / "spec" / "conventional").glob("tt_*")):
        match = POINT.match(folder.name)
        if not match:
            raise ValueError(f"run folder {folder.name} names no RF and Cp")
        figures = signoff_files.run_figures(folder)
        for name in ("swapped_gain_db", "conventional_gain_db"):
            if name not in figures:
                raise ValueError(f"{folder} holds no {name}")
        points[float(match["rf"]), float(match["cp"])] = figures
    if not points:
        raise ValueError(f"no runs of the conventional bench under {out}")
    return points


def gain_rows(points):
    """Rows of (RF GHz, gains and differences in dB) for the points that hold both Cp values."""
    rows = []
    for rf in sorted({rf for rf, _ in points}):
        cps = sorted(cp for point_rf, cp in points if point_rf == rf)
        if len(cps) != 2 or cps[0] != 0:
            raise ValueError(f"RF {rf:g} GHz needs one run without Cp and one with, found {cps}")
        bare, loaded = points[rf, cps[0]], points[rf, cps[1]]
        swapped, conventional = bare["swapped_gain_db"], bare["conventional_gain_db"]
        swapped_cp, conventional_cp = loaded["swapped_gain_db"], loaded["conventional_gain_db"]
        rows.append((rf, swapped, conventional, conventional - swapped, swapped_cp, conventional_cp,
                     conventional_cp - swapped_cp, swapped - swapped_cp, conventional - conventional_cp))
    return rows


def cells_line(root):
    """When each product cell that the cores are built from was last written."""
    stamps = [f"{name} ({time.strftime('%Y-%m-%d %H:%M', time.gmtime((root / name).stat().st_mtime))} UTC)"
              for name in (PRODUCT_CORE, PRODUCT_IF_STAGE, PRODUCT_EMBER_CORE, PRODUCT_TOP)]
    return f"The cores come from {', '.join(stamps[:-1])} and {stamps[-1]}, as they stood when the runs began."


def markdown(points, capacitance, cells, seconds):
    lines = ["| RF (GHz) | Swapped | Conventional | Conventional ahead by | Swapped with Cp | "
             "Conventional with Cp | Conventional ahead by | Cp costs the swapped | Cp costs the conventional |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in gain_rows(points):
        lines.append(f"| {row[0]:g} | " + " | ".join(f"{value:.2f} dB" for value in row[1:]) + " |")
    lines.append("")
    lines.append(f"Conversion gain is the available-power gain at tt, RF at -30 dBm with the LO at 0 dBm "
                 f"1 GHz below it, IF 1 GHz into 100 ohm. Both cores are schematics, run side by side in "
                 f"one transient. Cp is {capacitance['cp_ff']:.2f} fF on each common-emitter node of the "
                 f"conventional core and on each quad emitter node (ea, eb) of the swapped one.")
    lines.append("")
    lines.append(cells)
    lines.append("")
    lines.append(capacitance["source"])
    lines.append("")
    reference = min(points, key=lambda point: (abs(point[0] - 28), point[1]))
    figures = points[reference]
    extra = [(name, figures.get(name)) for name in
             ("swapped_power_mw", "conventional_power_mw", "swapped_tail_vce_v", "conventional_tail_vce_v",
              "tail_current_ratio")]
    if all(value is not None for _, value in extra):
        values = dict(extra)
        lines.append(f"At {reference[0]:g} GHz without Cp the swapped circuit draws {values['swapped_power_mw']:.1f} mW "
                     f"and the conventional {values['conventional_power_mw']:.1f} mW. The conventional tail carries "
                     f"{values['tail_current_ratio']:.4f} of the swapped tail's current, with a least VCE of "
                     f"{values['conventional_tail_vce_v']:.3f} V against {values['swapped_tail_vce_v']:.3f} V.")
        lines.append("")
    lines.append(f"{len(seconds)} runs took {sum(seconds.values()):.0f} s of wall time in all, one ngspice thread each.")
    lines.append("")
    lines.append("Generated by benches/conventional/compare.py.")
    return "\n".join(lines) + "\n"


# Capacitance from the extraction

def extracted_capacitance(root, extraction):
    path = root / extraction
    if not path.is_file():
        raise ValueError(f"no extraction {extraction}: run make layout, then signoff run signoff/ember_core.toml")
    layout = root / LAYOUT
    if layout.is_file() and layout.stat().st_mtime > path.stat().st_mtime:
        raise ValueError(f"{LAYOUT} is newer than {extraction}: run signoff run signoff/ember_core.toml again")
    text = path.read_text()
    totals = {}
    for node, pattern in EMITTER_NODES.items():
        total, ground, _ = node_capacitance(text, node, pattern)
        totals[node] = total
        say(f"{node}: {total * 1e15:.2f} fF counted, {ground * 1e15:.2f} fF of it to ground")
    cp_ff = 1e15 * sum(totals.values()) / len(totals)

    # say whether the drawing is of the cells as they are now
    drawn = device_count(text, "npn13g2")
    cells = sum(device_count((root / name).read_text(), "npn13g2") for name in (PRODUCT_CORE, PRODUCT_IF_STAGE))
    stamp = time.strftime("%Y-%m-%d %H:%M", time.gmtime(path.stat().st_mtime))
    source = (f"Cp is the mean of the extracted capacitance at xmix_ea ({totals['xmix_ea'] * 1e15:.2f} fF) and "
              f"xmix_eb ({totals['xmix_eb'] * 1e15:.2f} fF) in {extraction} (written {stamp} UTC), every capacitor "
              f"on the node counted as if to ground except those to the quad's own emitters behind their resistors.")
    if drawn != cells:
        source += (f" That extraction holds {drawn} npn13G2 where cells/mixer_core.spice and cells/if_stage.spice "
                   f"hold {cells}, so it is of an earlier drawing than the cells simulated here.")
        say(f"the extraction holds {drawn} npn13G2, the cells {cells}: an earlier drawing")
    return {"cp_ff": cp_ff, "source": source}


def write_configuration(path):
    """The project's configuration with the conventional bench added and no rows, under build/."""
    document = project_and_lock(ROOT, PROJECT, LIMITS, {"include", "spec", "fault", "goal", "rebuilt"})
    document["bench"] = [bench for bench in document["bench"] if bench["name"] != BENCH["name"]] + [BENCH]
    write_generated(path, document, "benches/conventional/compare.py", (PROJECT, LIMITS))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extraction", default=EXTRACTION, help="extracted netlist of the swapped core")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rf", type=float, nargs="+", default=RF_GHZ, help="RF frequencies in GHz")
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out
    try:
        say(f"reading Cp from {arguments.extraction}")
        capacitance = extracted_capacitance(ROOT, arguments.extraction)
        say(f"Cp = {capacitance['cp_ff']:.2f} fF")

        # build the conventional core from the cells as they are now
        cells = cells_line(ROOT)
        write_conventional(ROOT)
        say(f"wrote {CORE} from {PRODUCT_CORE}")

        out.parent.mkdir(parents=True, exist_ok=True)
        write_configuration(ROOT / CONFIG)
        command = ["signoff", "sim", CONFIG, "conventional", "--schematic", "--corner", "tt",
                   "--at", "rf_ghz=" + ",".join(f"{rf:g}" for rf in arguments.rf),
                   "--at", f"cp_ff=0,{capacitance['cp_ff']:.2f}",
                   "-j", str(arguments.jobs), "--out", os.path.relpath(out, ROOT)]
        say(" ".join(command))
        # keep the log beside the generated configuration, because signoff empties its out folder
        log = (ROOT / CONFIG).parent / "sim.log"
        status = signoff_files.stream(command, log, ROOT)
        if status:
            raise ValueError(f"signoff sim exited with {status}, see {os.path.relpath(log, ROOT)}")

        points = collect(out)
        seconds = signoff_files.run_seconds(out, "spec/conventional/*/run.sp")
        text = markdown(points, capacitance, cells, seconds)
        (out / "table.md").write_text(text)
        sys.stdout.write(text)
        say(f"wrote {os.path.relpath(out / 'table.md', ROOT)}")
    except (ValueError, OSError) as error:
        sys.exit(f"compare.py: {error}")


if __name__ == "__main__":
    main()
