#!/usr/bin/env python3
"""Draw ember_core: the mixer core and the first IF stage."""

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
# average DC current density: DCCURRENTDENSITY AVERAGE in each LAYER section of the kit's tech LEF
LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

LAYERS = {"Activ": (1, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "M1pin": (8, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
LABEL = 25
CUT, CUT_SPACE, ENCLOSURE = 0.19, 0.22, 0.05
PITCH = CUT + CUT_SPACE
PAD = 0.4  # pads of 0.4 um meet the 0.144 um2 minimum area of Metal2 to Metal5
WIDE = 0.4
GRID = 0.01
RING = 0.5  # the npn13G2 guard ring, shared by neighbours
RES_GAP = 0.3  # rppd side by side: their implant and blocking layers merge
IF_LOAD_GAP = 0.85  # IF loads side by side with separate implants, to leave room for their wide Metal1
RES_HEAD = 0.28  # rppd body edge to its contact centre
RES_EDGE = 0.61  # rppd body edge to its implant edge
RING_EDGE = 0.2  # npn13G2 ring to its implant edge
CLEAR = 0.4  # implant to a separate implant
TAP = 0.6  # collector and base taps sit this far either side of the emitter riser

# Average current of each drawn path at fast, 85 C (mA), with the source of each figure.
# Run build/runs/layout/op_fast: the conversion deck at fast with ammeters at both tails, the
# four loads and the DAC outputs, averaged over 3 to 5 ns with the LO running (0 dBm), and its
# operating point for the split between instances, which have no mismatch there.
CURRENTS = {
    "mixer_tail": (5.94, "XRT of mixer_core, transient average"),
    "lo_emitter": (2.97, "half the mixer tail, each LO emitter on average"),
    "ea_eb": (2.97, "LO pair collector to its eight quad instances a device"),
    "quad_instance": (0.186, "a sixteenth of ea, operating point 0.184 mA an instance"),
    "quad_row": (0.371, "two quad instances on each row bus"),
    "emitter_strip": (0.743, "four quad instances into each strip's ea or eb lane"),
    "mix_trunk": (2.97, "sixteen quad instances into mix_p or mix_n"),
    "trunk_half": (1.49, "eight quad instances, the far half of a mix_p, mix_n, ea or eb trunk"),
    "mix_load": (3.36, "mixer load average 3.16 mA at code 32, with the DAC's whole 0.40 mA on one side"),
    "load_segment": (1.68, "half a mixer load, each load drawn in two segments"),
    "vcc": (10.44, "both mixer loads (3.16 mA each) and both IF loads (2.06 mA each)"),
    "if_tail": (4.12, "XRT of if_stage, transient average"),
    "if_side": (2.07, "one IF load, the larger of 2.055 and 2.065 mA"),
    "if_instance": (0.52, "a quarter of one IF side"),
    "if_ground_side": (2.06, "half the IF tail, each side of the ground rails"),
}
MARGIN = 1.1  # 10% over the fast, 85 C average, for the re-sizing still under way

# Quad placement. Each column reads AABBBBAA, each row reads ABBA in RF phase, and pair a
# (emitters to ea) fills the left half with pair b as its mirror image. Odd rows are flipped, so
# each pair of rows faces its base strips across one shared ring, and every device is flipped in half its rows.
ROW_A, ROW_B = ["Q1", "Q2", "Q4", "Q3"], ["Q2", "Q1", "Q3", "Q4"]
QUAD = [ROW_A, ROW_A, ROW_B, ROW_B, ROW_B, ROW_B, ROW_A, ROW_A]
# collector, base and emitter side of each quad transistor
QUAD_NETS = {"Q1": ("mix_p", "rf_p", "ea"), "Q2": ("mix_n", "rf_n", "ea"),
             "Q3": ("mix_n", "rf_p", "eb"), "Q4": ("mix_p", "rf_n", "eb")}
# net of the collector bus on each row's strips; they alternate so p and n see the same wiring
NEAR = ["mix_p", "mix_n"] * 4
# IF pair columns, common centroid: P drives ifa_p from mix_p, N drives ifa_n from mix_n
IF_ROW = "PNNPPNNP"
# interleaved load segments: A and B are the two loads, D a dummy tied to vcc at both ends
LOADS = "DABBAD"
# The IF loads are drawn whole: a 1 um wide half of one could not take the Metal1 and Via1 its current needs.
IF_LOADS = "DABD"
MIX_TRUNK = 3.0  # mixer output trunks, over the inner columns
RF_TRUNK = 6.8  # RF trunks, outside the mixer output trunks and far from each other
FEEDS = {"rf_p": 0, "rf_n": 1}  # the pair whose outer base bus takes each RF feed
BUS_SPLIT = 1.0  # each base bus from the middle of its shared ring
LANE_GAP = 1.2  # between the two mixer output lanes, to keep mix_p and mix_n apart
IF_BASE_GAP = 2.0  # mix_n's IF base line above mix_p's


def microns(value):
    value = value.lower()
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def schematic(name):
    """{instance: {parameter: value, "nodes": [node, ...]}} of the subcircuit in cells/NAME.spice."""
    found = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found[words[0]] = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]]["nodes"] = [word for word in words[1:] if "=" not in word][:-1]
    return found


def current_limits(path=LEF):
    """{layer: mA per um of width, or mA per cut} from the DCCURRENTDENSITY AVERAGE line of each LAYER section."""
    limits, layer = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["LAYER"] and len(words) > 1:
            layer = words[1]
        elif words[:1] == ["END"]:
            layer = None
        elif layer and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            limits[layer] = float(words[2].rstrip(";"))
    missing = [layer for layer in METALS + ["Via1", "Via2", "Via3", "Via4"] if layer not in limits]
    if missing:
        raise ValueError(f"{path} gives no average current density for {', '.join(missing)}")
    return limits


class Core:
    def __init__(self):
        import pya  # noqa: F401  (the kit's PCell library is written against pya)
        import sg13g2_pycell_lib  # noqa: F401

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ember_core")
        self.made = {}
        self.limits = current_limits()
        self.sections, self.groups = [], []
        kit = db.Layout()
        kit.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.kit_npn = self.layout.create_cell("npn13G2")
        self.kit_npn.copy_tree(kit.cell("npn13G2"))

    # sizes from the current table
    def width(self, path, layer, least=WIDE):
        need = CURRENTS[path][0] * MARGIN / self.limits[layer]
        return max(least, math.ceil(need / GRID - 1e-6) * GRID)

    def count(self, path, layer):
        return max(1, math.ceil(CURRENTS[path][0] * MARGIN / self.limits[layer] - 1e-6))

    # probes that tests/test_layout_current.py measures in the written GDS
    def section(self, path, layer, x1, y1, x2, y2):
        """A line across a path, from one side of its metal to the other."""
        self.sections.append((path, layer, (x1, y1, x2, y2)))

    def group(self, path, layer, box):
        """The cuts of one layer, inside box, that carry a path."""
        self.groups.append((path, layer, (box.left, box.bottom, box.right, box.top)))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def wire(self, layer, x1, y1, x2, y2, width=WIDE):
        """A horizontal or vertical wire that reaches past its end points by half its width."""
        half = width / 2
        return self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def cuts(self, layer, x, y, columns=1, rows=1):
        width, height = columns * PITCH - CUT_SPACE, rows * PITCH - CUT_SPACE
        for column in range(columns):
            for row in range(rows):
                left, bottom = x - width / 2 + column * PITCH, y - height / 2 + row * PITCH
                self.box(layer, left, bottom, left + CUT, bottom + CUT)
        return width, height

    def via(self, x, y, low, high, columns=1, rows=1, bare=False, path=None):
        """Cuts from metal low to metal high (1 to 5) at (x, y), with pads; bare leaves out the pad on metal low."""
        for level in range(low, high):
            width, height = self.cuts(f"Via{level}", x, y, columns, rows)
            if path:
                self.group(path, f"Via{level}", db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
        for level in range(low + bare, high + 1):
            half_x, half_y = max(width / 2 + ENCLOSURE, PAD / 2), max(height / 2 + ENCLOSURE, PAD / 2)
            self.box(METALS[level - 1], x - half_x, y - half_y, x + half_x, y + half_y)

    def tap(self, x, y, toward, columns=1, path=None):
        """Via1 on a device strip at (x, y). Its Metal2 pad reaches away from the emitter metal (toward +1 up, -1 down)."""
        width, _ = self.cuts("Via1", x, y, columns)
        half = max(width / 2 + ENCLOSURE, PAD / 2)
        self.box("Metal2", x - half, y - toward * 0.1, x + half, y + toward * 0.3)
        if path:
            self.group(path, "Via1", db.DBox(x - width / 2, y - CUT / 2, x + width / 2, y + CUT / 2))

    def contact(self, strip, away, path, x=None, span=None):
        """Via1 cuts for path on a resistor contact strip, centred at x and within span of it. When one row
        does not hold them, a second row goes on Metal1 drawn further from the body (away +1 up, -1 down).
        Returns the Metal2 pad."""
        x = strip.center().x if x is None else x
        span = strip.width() if span is None else span
        count = self.count(path, "Via1")
        fit = int((span - 0.12 + CUT_SPACE) / PITCH)
        rows = 1 if count <= fit else 2
        columns = math.ceil(count / rows)
        if columns > fit:
            sys.exit(f"core.py: {count} Via1 cuts for {path} do not fit on a {strip.width():.2f} um resistor contact")
        y = strip.center().y + away * PITCH * (rows - 1) / 2
        width, height = self.cuts("Via1", x, y, columns, rows)
        if rows > 1:
            far = strip.center().y + away * (PITCH + CUT / 2 + 0.06)
            self.box("Metal1", x - width / 2 - 0.06, strip.center().y, x + width / 2 + 0.06, far)
        self.group(path, "Via1", db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
        half_x, half_y = max(width / 2 + ENCLOSURE, PAD / 2), max(height / 2 + ENCLOSURE, PAD / 2)
        return self.box("Metal2", x - half_x, y - half_y, x + half_x, y + half_y)

    def stub(self, x, y, target, width=PAD):
        """Metal2 from a tap at (x, y) to a via pad at height target."""
        self.box("Metal2", x - width / 2, y, x + width / 2, target)
        self.box("Metal2", x - PAD / 2, target - PAD / 2, x + PAD / 2, target + PAD / 2)

    def label(self, text, layer, x, y):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], LABEL)).insert(db.DText(text, x, y))

    def cell(self, name, **parameters):
        """The kit's npn13G2 cell for Nx=1, and the kit's PCells for the rest, made one at a time."""
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.made:
            if name == "npn13G2" and parameters["Nx"] == 1:
                self.made[key] = self.kit_npn
            else:
                self.made[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.made[key]

    def place(self, cell, x, y, mirror=False, flip=False, turn=False):
        """Place cell at (x, y), mirrored left to right, flipped top to bottom or turned a quarter left.
        Returns the transformation, which moves the cell's boxes into the top cell."""
        move = db.DCplxTrans(1, 90, False, x, y) if turn else db.DCplxTrans(1, 180 if mirror else 0, mirror != flip, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), move))
        return move

    def boxes(self, cell, layer):
        """The merged shapes of one layer of a cell as boxes in um, bottom to top."""
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda box: (box.bottom, box.left))

    def npn(self, nx):
        """An npn13G2 cell with its collector strip, base strip, emitter metal and ring outline."""
        cell = self.cell("npn13G2", Nx=nx)
        base, collector = self.boxes(cell, "M1pin")
        emitter, ring = db.DBox(), db.DBox()
        for box in self.boxes(cell, "Metal2"):
            emitter += box
        for box in self.boxes(cell, "Activ"):
            ring += box
        return cell, collector, base, emitter, ring

    def rppd(self, sizes, width=None):
        """An rppd cell with its bottom and top contacts, upright."""
        cell = self.cell("rppd", w=width or sizes["w"], l=sizes["l"])
        return cell, self.boxes(cell, "M1pin")

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path), options)


def past_half(feeds):
    """Index of the first of a trunk's (position, instances) feeds, counted from its far end, that takes it past half its instances."""
    total, half = 0, sum(count for _, count in feeds) / 2
    for index, (_, count) in enumerate(feeds):
        if total + count > half:
            return index
        total += count
    return len(feeds) - 1


def progress(message):
    print(f"core.py: {message}", flush=True)


def draw(path):
    progress("reading sizes from cells/mixer_core.spice and cells/if_stage.spice")
    mixer, stage = schematic("mixer_core"), schematic("if_stage")
    core = Core()
    box, wire, via, label, width = core.box, core.wire, core.via, core.label, core.width
    progress(f"current densities from {LEF.name}: " + ", ".join(f"{layer} {core.limits[layer]:g}" for layer in ("Metal1", "Metal2", "Via1")))

    # size the quad: rows in pairs that share their base busses, emitter resistors in strips between the pairs
    quad, collector, base, emitter, ring = core.npn(int(mixer["XQ1a"]["Nx"]))
    pitch_x = ring.width() - RING
    columns = [(c - 1.5) * pitch_x for c in range(4)]
    quad_w, quad_l = microns(mixer["XR1a"]["w"]), microns(mixer["XR1a"]["l"])
    resistor, (contact_low, contact_high) = core.rppd(mixer["XR1a"])
    footprint = resistor.dbbox()
    if 2 * quad_w + RES_GAP + 2 * (footprint.right - quad_w) > pitch_x - CLEAR:
        sys.exit(f"core.py: two quad emitter resistors (w = {quad_w}u) no longer fit under one column")
    clearance = RING_EDGE + CLEAR
    strip_height = footprint.height()
    rows, strips = [], [0.0]
    for pair in range(len(QUAD) // 2):
        upper = strips[-1] - strip_height - clearance - ring.top
        lower = upper + 2 * ring.bottom + RING
        rows += [upper, lower]
        strips.append(lower - ring.top - clearance)
    shift = (strip_height - strips[-1]) / 2
    rows = [y + shift for y in rows]
    strips = [top + shift for top in strips]
    array_top, array_bottom = strips[0], strips[-1] - strip_height
    flipped = [r % 2 == 1 for r in range(len(QUAD))]

    # side trunks for ea and eb just outside the array, the RF base resistors well beyond them
    side_width = width("ea_eb", "Metal4")
    side_center = columns[0] + ring.left - 0.2 - side_width / 2
    rf_res, (rf_low, rf_high) = core.rppd(mixer["XRbp"])
    rf_w = microns(mixer["XRbp"]["w"])
    rf_x = side_center - side_width / 2 - 1.6 - rf_w / 2 - (rf_res.dbbox().right - rf_w)
    edge = rf_x - rf_w / 2 - 1.0
    trunks = {"mix_p": -MIX_TRUNK, "mix_n": MIX_TRUNK, "rf_p": -RF_TRUNK, "rf_n": RF_TRUNK}
    trunk_width = width("mix_trunk", "Metal4")
    if MIX_TRUNK + trunk_width / 2 + 1.5 > RF_TRUNK - WIDE / 2:
        sys.exit(f"core.py: the {trunk_width:.2f} um mixer output trunks come within 1.5 um of the RF trunks")

    # place the quad and tap it; each emitter rises to its own resistor in the strip beside its collector
    progress(f"drawing the quad, {len(QUAD)} rows of {len(QUAD[0])} in pairs")
    used, busses, lanes = {}, {}, {}
    lane_width = width("emitter_strip", "Metal3")
    for r, row in enumerate(QUAD):
        y, flip = rows[r], flipped[r]
        up = -1 if flip else 1
        strip = r // 2 + (1 if flip else 0)
        strip_top = strips[strip]
        lane_y = strip_top - strip_height / 2
        origin_y = strip_top - strip_height - footprint.bottom
        near, far = (contact_high, contact_low) if flip else (contact_low, contact_high)
        near_y, far_y = origin_y + near.center().y, origin_y + far.center().y
        collector_near = NEAR[r]
        collector_levels = {collector_near: y + up * collector.center().y,
                            ({"mix_p", "mix_n"} - {collector_near}).pop(): y + up * (ring.top - RING / 2)}
        pair = r // 2
        middle = rows[2 * pair] + ring.bottom + RING / 2
        outer_base = QUAD_NETS[row[0]][1]
        base_levels = {outer_base: middle + BUS_SPLIT, ({"rf_p", "rf_n"} - {outer_base}).pop(): middle - BUS_SPLIT}
        for c, name in enumerate(row):
            letter = "abcdefgh"[used.setdefault(name, 0)]
            used[name] += 1
            c_net, b_net, side = QUAD_NETS[name]
            instance = f"X{name}{letter}"
            if instance not in mixer:
                sys.exit(f"core.py: the quad places {instance}, which cells/mixer_core.spice does not hold")
            node = mixer[instance]["nodes"][2]
            x, right = columns[c], c >= 2
            if right != (side == "eb"):
                sys.exit(f"core.py: {name} joins {side}, but its trunk runs on the other side")
            sign = -1 if right else 1
            toward = (-1 if flip else 1) * sign
            core.place(quad, x - sign * emitter.center().x, y, mirror=right, flip=flip)

            # tap the collector onto its bus
            tx, ty, target = x - toward * TAP, y + up * collector.center().y, collector_levels[c_net]
            busses.setdefault((round(target, 3), c_net), []).append(tx)
            core.tap(tx, ty, up, path="quad_instance")
            if abs(target - ty) > 0.01:
                core.stub(tx, ty + up * 0.3, target)
            core.cuts("Via2", tx, target)
            core.group("quad_instance", "Via2", db.DBox(tx - CUT / 2, target - CUT / 2, tx + CUT / 2, target + CUT / 2))

            # join the base to the other row's base across the ring; the pair's via goes on from the lower row
            ty, target = y + up * base.center().y, base_levels[b_net]
            core.tap(x, ty, -up)
            core.stub(x, ty - up * 0.3, middle)
            if flip:
                busses.setdefault((round(target, 3), b_net), []).append(x)
                core.cuts("Via2", x, target)

            # rise from the emitter to the near contact of its resistor
            res_x = x + toward * (RES_GAP / 2 + quad_w / 2)
            move = core.place(resistor, res_x - quad_w / 2, origin_y)
            rise_x = x + toward * TAP
            start = y + up * emitter.top
            wire("Metal2", rise_x, start, rise_x, near_y, 0.3)
            core.section("quad_instance", "Metal2", rise_x - 0.25, (start + near_y) / 2, rise_x + 0.25, (start + near_y) / 2)
            core.tap(rise_x, near_y, -up, columns=2, path="quad_instance")
            label(f"xmix/{node}", "Metal2", rise_x, (start + near_y) / 2)

            # drop from the far contact to the strip's ea or eb lane
            core.tap(res_x, far_y, -up, columns=2, path="quad_instance")
            core.stub(res_x, far_y, lane_y)
            core.cuts("Via2", res_x, lane_y)
            core.group("quad_instance", "Via2", db.DBox(res_x - CUT / 2, lane_y - CUT / 2, res_x + CUT / 2, lane_y + CUT / 2))
            lanes.setdefault((strip, sign), []).append(res_x)

    # draw each bus only as far as its taps and its trunk
    for (bus_y, net), taps in busses.items():
        low, high = min(taps + [trunks[net]]), max(taps + [trunks[net]])
        wire("Metal3", low, bus_y, high, bus_y)
        if net.startswith("mix"):
            x = trunks[net] + (0.6 if high - trunks[net] > trunks[net] - low else -0.6)
            core.section("quad_row", "Metal3", x, bus_y - 0.3, x, bus_y + 0.3)
            via(trunks[net], bus_y, 3, 5, columns=core.count("quad_row", "Via3"), path="quad_row")
        else:
            via(trunks[net], bus_y, 3, 5)
    trunk_low, trunk_high = {}, {}
    for (bus_y, net) in busses:
        trunk_low[net] = min(trunk_low.get(net, bus_y), bus_y)
        trunk_high[net] = max(trunk_high.get(net, bus_y), bus_y)
    for net, x in trunks.items():
        if not net.startswith("mix"):
            wire("Metal5", x, trunk_low[net], x, trunk_high[net])
            continue

        # narrow each mixer output trunk where it carries no more than half its rows
        levels = sorted((bus_y, len(taps)) for (bus_y, bus_net), taps in busses.items() if bus_net == net)
        split = past_half(levels)
        half = width("trunk_half", "Metal5")
        wire("Metal5", x, trunk_low[net], x, levels[split][0], half)
        middle = (levels[split - 1][0] + levels[split][0]) / 2
        core.section("trunk_half", "Metal5", x - half / 2 - 0.1, middle, x + half / 2 + 0.1, middle)
        wire("Metal5", x, levels[split][0], x, trunk_high[net], trunk_width)

    # join each strip's resistors on a lane to the side trunk, which runs on Metal4 to stay off the substrate
    for (strip, sign), ends in lanes.items():
        lane_y = strips[strip] - strip_height / 2
        inner = max(ends) if sign > 0 else min(ends)
        trunk_x = sign * side_center
        wire("Metal3", trunk_x, lane_y, inner, lane_y, lane_width)
        middle = sign * (columns[0] + ring.left)
        core.section("emitter_strip", "Metal3", middle, lane_y - lane_width / 2 - 0.1, middle, lane_y + lane_width / 2 + 0.1)
        via(trunk_x, lane_y, 3, 4, columns=core.count("emitter_strip", "Via3"), path="emitter_strip")
    for sign in (1, -1):
        x = sign * side_center
        core.section("ea_eb", "Metal4", x - side_width / 2 - 0.1, array_bottom, x + side_width / 2 + 0.1, array_bottom)

    # hang the RF base resistors beside the side trunks, and feed RF from the sides into an outer base bus
    bias_y = array_bottom - clearance
    for sign, net in ((1, "rf_p"), (-1, "rf_n")):
        feed_y = rows[2 * FEEDS[net]] + ring.bottom + RING / 2 + BUS_SPLIT
        if QUAD_NETS[QUAD[2 * FEEDS[net]][0]][1] != net:
            sys.exit(f"core.py: {net} is not on the outer base bus of pair {FEEDS[net]}")
        feed_x = sign * rf_x
        move = core.place(rf_res, feed_x - rf_w / 2, feed_y - rf_high.center().y)
        far_box = move * rf_low
        via(feed_x, feed_y, 1, 3, bare=True)
        wire("Metal3", feed_x, feed_y, min(busses[round(feed_y, 3), net]) if sign > 0 else max(busses[round(feed_y, 3), net]), feed_y)
        label(net, "Metal3", feed_x, feed_y)
        via(feed_x, far_box.center().y, 1, 3, bare=True)
        wire("Metal3", feed_x, far_box.center().y, feed_x, bias_y)
    wire("Metal3", rf_x, bias_y, -rf_x, bias_y)
    label("rf_bias", "Metal3", 0, bias_y)

    # place the LO pair mirrored side by side on a shared ring
    progress("drawing the LO pair, tail and coupling capacitors")
    pair, pair_c, pair_b, pair_e, pair_ring = core.npn(int(mixer["XQLp"]["Nx"]))
    lo_y = array_bottom - 2 * (RING_EDGE + CLEAR) - pair_ring.top
    lo_x = RING / 2 - pair_ring.right
    tail, tail_c, tail_b, tail_e, tail_ring = core.npn(int(mixer["XQT"]["Nx"]))
    tail_x = -tail_e.center().x
    tail_y = lo_y + pair_ring.bottom - 2 * (RING_EDGE + CLEAR) - tail_ring.top
    lo_base_w = microns(mixer["XRlbp"]["w"])
    lo_res, (lo_res_low, lo_res_high) = core.rppd(mixer["XRlbp"])
    lo_res_x = tail_x + tail_ring.left - RING_EDGE - CLEAR - 0.2 - lo_base_w
    cap = core.cell("cmim", w=mixer["XClp"]["w"], l=mixer["XClp"]["l"])
    plate = core.boxes(cap, "Metal5")[0]
    lo_emitters = []
    for sign, side, base_net, lo_net in ((1, "ea", "lbp", "lo_p"), (-1, "eb", "lbn", "lo_n")):
        move = core.place(pair, sign * lo_x, lo_y, mirror=sign < 0)
        strip, base_strip, emitter_box = move * pair_c, move * pair_b, move * pair_e
        lo_emitters.append(emitter_box)
        y = strip.center().y
        trunk_x = sign * side_center
        drop = strip.bottom + side_width / 2

        # narrow the trunk where it carries no more than half its strips
        feeds = sorted(((strips[level] - strip_height / 2, len(ends)) for (level, way), ends in lanes.items() if way == sign), reverse=True)
        split = past_half(feeds)
        half = width("trunk_half", "Metal4")
        wire("Metal4", trunk_x, feeds[0][0], trunk_x, feeds[split][0], half)
        middle = (feeds[split - 1][0] + feeds[split][0]) / 2
        core.section("trunk_half", "Metal4", trunk_x - half / 2 - 0.1, middle, trunk_x + half / 2 + 0.1, middle)
        wire("Metal4", trunk_x, feeds[split][0], trunk_x, drop, side_width)
        via(trunk_x, drop, 2, 4, columns=3, rows=math.ceil(core.count("ea_eb", "Via2") / 3), path="ea_eb")
        box("Metal2", trunk_x, strip.bottom, strip.right if sign > 0 else strip.left, strip.bottom + side_width)
        middle = (trunk_x + (strip.left if sign > 0 else strip.right)) / 2
        core.section("ea_eb", "Metal2", middle, strip.bottom - 0.1, middle, strip.bottom + side_width + 0.1)
        count = int((strip.width() - 0.12 + CUT_SPACE) / PITCH)
        if count < core.count("ea_eb", "Via1"):
            sys.exit(f"core.py: the LO pair's collector holds {count} Via1 cuts, too few for ea")
        cut_width, _ = core.cuts("Via1", strip.center().x, y, columns=count)
        core.group("ea_eb", "Via1", db.DBox(strip.center().x - cut_width / 2, y - CUT / 2, strip.center().x + cut_width / 2, y + CUT / 2))
        label(f"xmix/{side}", "Metal2", trunk_x, y)

        # tie the base to the capacitor's bottom plate and through its resistor to lo_bias
        outer = base_strip.left + 0.5 if sign > 0 else base_strip.right - 0.5
        core.tap(outer, base_strip.center().y, -1)
        stack_y = base_strip.center().y - 0.6
        core.stub(outer, base_strip.center().y - 0.3, stack_y)
        via(outer, stack_y, 2, 5)
        res_left = lo_res_x if sign > 0 else -lo_res_x - lo_base_w
        res_top = pair_ring.bottom + lo_y - 2 * (RING_EDGE + CLEAR)
        move = core.place(lo_res, res_left, res_top - lo_res_high.top)
        high, low = move * lo_res_high, move * lo_res_low
        box("Metal1", high.center().x - 0.2, high.bottom, high.center().x + 0.2, base_strip.top)
        core.tap(low.center().x, low.center().y, 1)
        core.cuts("Via2", low.center().x, low.center().y + 0.1)
        label(f"xmix/{base_net}", "Metal1", high.center().x, high.center().y)

        # place the coupling capacitor beside the tail, under the pair
        cap_x = (res_left - 0.3 - plate.right) if sign > 0 else (-lo_res_x + 0.3 - plate.left)
        move = core.place(cap, cap_x, lo_y + pair_ring.top - plate.top)
        top_plate = core.boxes(cap, "TopMetal1")[0]
        label(lo_net, "TopMetal1", (move * top_plate).center().x, (move * top_plate).center().y)
        cap_bottom = (move * plate).bottom
        lo_bias_end = low.center()
    lo_bias_y = lo_bias_end.y + 0.1
    wire("Metal3", -lo_bias_end.x, lo_bias_y, lo_bias_end.x, lo_bias_y)
    label("lo_bias", "Metal3", 0, lo_bias_y)

    # place the tail transistor and join its collector to both LO emitters with one plate
    move = core.place(tail, tail_x, tail_y)
    tail_strip, tail_base, tail_emitter = move * tail_c, move * tail_b, move * tail_e
    lo_bottom = max(emitter_box.bottom for emitter_box in lo_emitters)
    tail_plate = box("Metal2", tail_strip.left, tail_strip.bottom, tail_strip.right, lo_bottom + 0.4)
    middle = (tail_strip.top + lo_bottom) / 2
    core.section("mixer_tail", "Metal2", tail_plate.left - 0.1, middle, tail_plate.right + 0.1, middle)
    for emitter_box in lo_emitters:
        inner_x = emitter_box.right if emitter_box.center().x < 0 else emitter_box.left
        core.section("lo_emitter", "Metal2", inner_x, lo_bottom - 0.05, tail_plate.left if inner_x < 0 else tail_plate.right, lo_bottom - 0.05)
    label("xmix/tail", "Metal2", 0, tail_strip.center().y)
    count = core.count("mixer_tail", "Via1")
    if (count - 1) * PITCH + CUT + 0.12 > tail_strip.width():
        sys.exit(f"core.py: {count} Via1 cuts for the mixer tail do not fit on its collector")
    cut_width, _ = core.cuts("Via1", 0, tail_strip.center().y, columns=count)
    core.group("mixer_tail", "Via1", db.DBox(-cut_width / 2, tail_strip.center().y - CUT / 2, cut_width / 2, tail_strip.center().y + CUT / 2))

    # hang the degeneration under the tail; vb_mix leaves the base on its right, beside the emitter plate
    degeneration, (deg_low, deg_high) = core.rppd(mixer["XRT"])
    deg_w = microns(mixer["XRT"]["w"])
    deg_y = tail_y + tail_ring.bottom - RING_EDGE - CLEAR - RES_EDGE - microns(mixer["XRT"]["l"])
    move = core.place(degeneration, -deg_w / 2, deg_y)
    high, low = move * deg_high, move * deg_low
    base_x = tail_base.right - 0.4
    plate_right = base_x - PAD / 2 - 0.25
    et_pad = core.contact(high, 1, "mixer_tail", x=(tail_emitter.left + plate_right) / 2, span=plate_right - max(tail_emitter.left, high.left))
    et_plate = box("Metal2", tail_emitter.left, et_pad.bottom, plate_right, tail_emitter.bottom + 0.2)
    middle = (tail_base.center().y + et_pad.top) / 2
    core.section("mixer_tail", "Metal2", et_plate.left - 0.1, middle, et_plate.right + 0.1, middle)
    label("xmix/et", "Metal2", 0, et_pad.center().y)
    core.tap(base_x, tail_base.center().y, -1)
    rail = width("if_ground_side", "Metal1")
    bottom = min(cap_bottom, low.bottom) - 0.8 - rail
    box("Metal2", base_x - 0.15, bottom, base_x + 0.15, tail_base.center().y - 0.3)
    label("vb_mix", "Metal2", base_x, bottom + 0.2)
    ground_low = bottom + 0.6, bottom + 0.6 + rail
    box("Metal1", low.left, ground_low[0], low.right, low.top)
    core.section("mixer_tail", "Metal1", low.left - 0.1, ground_low[1] + 0.1, low.right + 0.1, ground_low[1] + 0.1)

    # hang the mixer loads from vcc, each in two interleaved segments, over their two output lanes
    progress("drawing the loads")
    load_w, load_l = microns(mixer["XRlp"]["w"]) / 2, microns(mixer["XRlp"]["l"])
    load, (load_low, load_high) = core.rppd(mixer["XRlp"], f"{load_w:g}u")
    load_pitch = load_w + RES_GAP
    mix_lane = width("mix_load", "Metal3")
    mix_n_y = array_top + 0.6 + mix_lane / 2
    mix_p_y = mix_n_y + mix_lane + LANE_GAP
    load_y = mix_p_y + mix_lane / 2 + 0.8 - load_low.center().y
    stub_width = width("load_segment", "Metal2")
    stub_cuts = core.count("load_segment", "Via2")
    stub = max(stub_width, min(stub_cuts, 3) * PITCH - CUT_SPACE + 2 * ENCLOSURE)
    lane_cuts = core.count("mix_trunk", "Via3")
    lane_via = 3 * PITCH - CUT_SPACE + 2 * ENCLOSURE
    for net, y in (("mix_p", mix_p_y), ("mix_n", mix_n_y)):
        # draw each lane only from its load stubs to its trunk; the port labels sit on the trunk vias
        ends = [(k - 2.5) * load_pitch for k, kind in enumerate(LOADS) if kind == ("A" if net == "mix_p" else "B")]
        left = min(ends + [trunks[net]]) - max(stub, lane_via) / 2 + mix_lane / 2
        right = max(ends + [trunks[net]]) + max(stub, lane_via) / 2 - mix_lane / 2
        wire("Metal3", left, y, right, y, mix_lane)
        inner = trunks[net] - math.copysign(0.5, trunks[net])
        core.section("mix_load", "Metal3", inner, y - mix_lane / 2 - 0.1, inner, y + mix_lane / 2 + 0.1)
        via(trunks[net], y, 3, 5, columns=3, rows=math.ceil(lane_cuts / 3), path="mix_trunk")
        label(net, "Metal3", trunks[net], y)
        wire("Metal5", trunks[net], trunk_high[net], trunks[net], y, trunk_width)
        core.section("mix_trunk", "Metal5", trunks[net] - trunk_width / 2 - 0.1, array_top, trunks[net] + trunk_width / 2 + 0.1, array_top)
    vcc_low = load_y + load_high.top + 0.3
    rail_height = width("vcc", "Metal2")
    for k, kind in enumerate(LOADS):
        x = (k - 2.5) * load_pitch
        move = core.place(load, x - load_w / 2, load_y)
        high, low = move * load_high, move * load_low
        box("Metal1", high.left, high.bottom, high.right, vcc_low + 0.5)
        if kind == "D":
            core.tap(x, low.center().y, -1)
            box("Metal2", x - 0.15, low.center().y, x + 0.15, vcc_low + 0.5)
            continue
        core.section("load_segment", "Metal1", high.left - 0.1, vcc_low - 0.1, high.right + 0.1, vcc_low - 0.1)
        core.group("load_segment", "Via1", db.DBox(high.left, vcc_low, high.right, vcc_low + rail_height))
        pad = core.contact(low, -1, "load_segment")
        target = mix_p_y if kind == "A" else mix_n_y
        columns = min(stub_cuts, 3)
        rows_needed = math.ceil(stub_cuts / columns)
        box("Metal2", x - stub / 2, pad.top, x + stub / 2, target - (rows_needed * PITCH - CUT_SPACE) / 2 - ENCLOSURE)
        core.section("load_segment", "Metal2", x - stub / 2 - 0.1, (pad.bottom + target) / 2, x + stub / 2 + 0.1, (pad.bottom + target) / 2)
        core.cuts("Via2", x, target, columns, rows_needed)
        core.group("load_segment", "Via2", db.DBox(x - stub / 2, target - mix_lane / 2, x + stub / 2, target + mix_lane / 2))

    # run the vcc rail between the mixer loads and the IF stage loads, on Metal2 over Metal1
    vcc_high = vcc_low + rail_height
    box("Metal1", edge, vcc_low, -edge, vcc_high)
    box("Metal2", edge, vcc_low, -edge, vcc_high)
    core.section("vcc", "Metal2", edge + 1.0, vcc_low - 0.1, edge + 1.0, vcc_high + 0.1)
    columns = int((-2 * edge - 1.0 + CUT_SPACE) / PITCH)
    core.cuts("Via1", 0, (vcc_low + vcc_high) / 2, columns=columns, rows=3)
    label("vcc", "Metal2", 0, (vcc_low + vcc_high) / 2)

    # stand the IF stage loads on vcc, side by side with a dummy at each end, under their two output lanes
    progress("drawing the IF stage")
    if_load_w = microns(stage["XRlp"]["w"])
    if_load, (il_low, il_high) = core.rppd(stage["XRlp"])
    if_pitch = if_load_w + IF_LOAD_GAP
    if_load_y = vcc_high + 0.3 - il_low.bottom
    if_lane = width("if_side", "Metal3")
    if_foot = width("if_side", "Metal1", least=if_load_w)
    if if_foot > if_pitch - 0.3:
        sys.exit(f"core.py: the IF loads' {if_foot:.2f} um of Metal1 does not fit their {if_pitch:.2f} um pitch")
    out_n_y = if_load_y + il_high.top + 2 * PITCH + 0.6 + if_lane / 2
    out_p_y = out_n_y + if_lane + 0.4
    if_stub = width("if_side", "Metal2")
    if_stub_cuts = core.count("if_side", "Via2")
    for k, kind in enumerate(IF_LOADS):
        x = (k - (len(IF_LOADS) - 1) / 2) * if_pitch
        move = core.place(if_load, x - if_load_w / 2, if_load_y)
        high, low = move * il_high, move * il_low
        box("Metal1", x - if_foot / 2, vcc_high - 0.5, x + if_foot / 2, low.top)
        core.group("if_side", "Via1", db.DBox(x - if_foot / 2, vcc_low, x + if_foot / 2, vcc_high))
        if kind == "D":
            core.tap(x, high.center().y, 1)
            box("Metal2", x - 0.15, vcc_high - 0.5, x + 0.15, high.center().y)
            continue
        core.section("if_side", "Metal1", x - if_foot / 2 - 0.1, vcc_high + 0.1, x + if_foot / 2 + 0.1, vcc_high + 0.1)
        pad = core.contact(high, 1, "if_side")
        target = out_p_y if kind == "A" else out_n_y
        columns = min(if_stub_cuts, 3)
        rows_needed = math.ceil(if_stub_cuts / columns)
        load_stub = max(if_stub, columns * PITCH - CUT_SPACE + 2 * ENCLOSURE)
        box("Metal2", x - load_stub / 2, pad.bottom, x + load_stub / 2, target + (rows_needed * PITCH - CUT_SPACE) / 2 + ENCLOSURE)
        core.section("if_side", "Metal2", x - load_stub / 2 - 0.1, (pad.top + target) / 2, x + load_stub / 2 + 0.1, (pad.top + target) / 2)
        core.cuts("Via2", x, target, columns, rows_needed)
        core.group("if_side", "Via2", db.DBox(x - load_stub / 2, target - if_lane / 2, x + load_stub / 2, target + if_lane / 2))

    # flip the IF pair so that its collectors face the loads; each instance has its own resistor above it
    if_npn, if_c, if_b, if_e, if_ring = core.npn(int(stage["XQpa"]["Nx"]))
    if_y = out_p_y + if_lane / 2 + 0.6 + if_ring.top
    if_pitch_x = if_ring.width() - RING
    if_columns = [(c - (len(IF_ROW) - 1) / 2) * if_pitch_x for c in range(len(IF_ROW))]
    reach_x = (if_columns[0] - TAP - 0.4, if_columns[-1] + TAP + 0.4)
    for net, y in (("ifa_p", out_p_y), ("ifa_n", out_n_y)):
        wire("Metal3", reach_x[0], y, reach_x[1], y, if_lane)
        core.section("if_side", "Metal3", if_pitch * 1.5 + 0.8, y - if_lane / 2 - 0.1, if_pitch * 1.5 + 0.8, y + if_lane / 2 + 0.1)
        label(net, "Metal3", reach_x[0] if net == "ifa_p" else reach_x[1], y)
    if_res_w = microns(stage["XRpa"]["w"])
    if_res, (ir_low, ir_high) = core.rppd(stage["XRpa"])
    if_res_y = if_y - if_ring.bottom + RING_EDGE + CLEAR + RES_EDGE
    base_y = if_y - if_b.center().y
    # mix_p's base line lies on the strips and mix_n's above, over the ring; either one higher costs more where it crosses the emitter risers
    base_lines = {"mix_p": base_y, "mix_n": base_y + IF_BASE_GAP}
    used, base_taps = {"P": 0, "N": 0}, {}
    for c, kind in enumerate(IF_ROW):
        instance = f"XQ{kind.lower()}{'abcd'[used[kind]]}"
        used[kind] += 1
        if instance not in stage:
            sys.exit(f"core.py: the IF pair places {instance}, which cells/if_stage.spice does not hold")
        node = stage[instance]["nodes"][2]
        out, base_net = ("ifa_p", "mix_p") if kind == "P" else ("ifa_n", "mix_n")
        x, sign = if_columns[c], (-1 if c >= len(IF_ROW) / 2 else 1)
        core.place(if_npn, x - sign * if_e.center().x, if_y, mirror=sign < 0, flip=True)
        taps = core.count("if_instance", "Via1")
        tx, ty = x - sign * min(TAP, if_c.width() / 2 - 0.07 - (taps * PITCH - CUT_SPACE) / 2), if_y - if_c.center().y
        core.tap(tx, ty, -1, columns=taps, path="if_instance")
        target = out_p_y if out == "ifa_p" else out_n_y
        core.stub(tx, ty - 0.3, target, width=width("if_instance", "Metal2", least=PAD))
        cut_rows = core.count("if_instance", "Via2")
        _, height = core.cuts("Via2", tx, target, rows=cut_rows)
        box("Metal2", tx - PAD / 2, target - height / 2 - ENCLOSURE, tx + PAD / 2, target + height / 2 + ENCLOSURE)
        core.group("if_instance", "Via2", db.DBox(tx - CUT / 2, target - height / 2, tx + CUT / 2, target + height / 2))
        load_stubs = [(k - (len(IF_LOADS) - 1) / 2) * if_pitch for k, kind in enumerate(IF_LOADS) if kind != "D"]
        if any(abs(tx - x) < load_stub / 2 + PAD / 2 + 0.21 for x in load_stubs):
            sys.exit(f"core.py: the IF collector stub at x = {tx:.2f} runs into an IF load's stub")
        bx = x + sign * TAP
        base_taps.setdefault(base_net, []).append(bx)
        core.tap(bx, base_y, 1)
        if base_lines[base_net] > base_y + 0.01:
            core.stub(bx, base_y + 0.3, base_lines[base_net])
        core.cuts("Via2", bx, base_lines[base_net])
        move = core.place(if_res, x - if_res_w / 2, if_res_y)
        high, low = move * ir_high, move * ir_low
        riser = width("if_instance", "Metal2", least=0.3)
        box("Metal2", x - riser / 2, if_y - if_e.bottom, x + riser / 2, low.center().y)
        core.section("if_instance", "Metal2", x - riser / 2 - 0.1, if_y - if_e.bottom + 0.3, x + riser / 2 + 0.1, if_y - if_e.bottom + 0.3)
        core.tap(x, low.center().y, 1, columns=2, path="if_instance")
        label(f"xif/{node}", "Metal2", x, low.center().y)
        core.tap(x, high.center().y, 1, columns=2, path="if_instance")
        if_tail_y = high.center().y

    # bring the mixer outputs up to the IF pair's base lines, and join its resistors in the tail lane
    for net, y in base_lines.items():
        wire("Metal3", min(base_taps[net] + [trunks[net]]), y, max(base_taps[net] + [trunks[net]]), y)
        via(trunks[net], y, 3, 4)
        wire("Metal4", trunks[net], mix_p_y if net == "mix_p" else mix_n_y, trunks[net], y)
    tail_lane = width("if_side", "Metal2")
    box("Metal2", if_columns[0] - 0.4, if_tail_y - 0.15, if_columns[-1] + 0.4, if_tail_y - 0.15 + tail_lane)
    core.section("if_side", "Metal2", if_columns[1], if_tail_y - 0.25, if_columns[1], if_tail_y + tail_lane - 0.05)
    label("xif/tail", "Metal2", 0, if_tail_y)

    # flip the IF tail transistor under its degeneration and the upper ground rail
    if_tail, it_c, it_b, it_e, it_ring = core.npn(int(stage["XQT"]["Nx"]))
    it_x = -it_e.center().x
    it_y = if_res_y + microns(stage["XRpa"]["l"]) + RES_EDGE + CLEAR + RING_EDGE + it_ring.top
    move = core.place(if_tail, it_x, it_y, flip=True)
    strip, it_base, it_emitter = move * it_c, move * it_b, move * it_e
    collector_plate = box("Metal2", strip.left, if_tail_y, strip.right, strip.top)
    middle = (if_tail_y - 0.15 + tail_lane + strip.bottom) / 2
    core.section("if_tail", "Metal2", collector_plate.left - 0.1, middle, collector_plate.right + 0.1, middle)
    count = core.count("if_tail", "Via1")
    cut_width, _ = core.cuts("Via1", strip.center().x, strip.center().y, columns=count)
    core.group("if_tail", "Via1", db.DBox(strip.center().x - cut_width / 2, strip.center().y - CUT / 2,
                                          strip.center().x + cut_width / 2, strip.center().y + CUT / 2))
    it_deg, (id_low, id_high) = core.rppd(stage["XRT"])
    it_deg_w = microns(stage["XRT"]["w"])
    move = core.place(it_deg, -it_deg_w / 2, it_y - it_ring.bottom + RING_EDGE + CLEAR + RES_EDGE)
    high, low = move * id_high, move * id_low
    et_pad = core.contact(low, -1, "if_tail")
    et_plate = box("Metal2", low.left, it_emitter.top - 0.2, low.right, et_pad.top)
    middle = (it_emitter.top + et_pad.bottom) / 2
    core.section("if_tail", "Metal2", et_plate.left - 0.1, middle, et_plate.right + 0.1, middle)
    label("xif/et", "Metal2", 0, low.center().y)
    ground_high = high.top + 0.3, high.top + 0.3 + rail
    foot = width("if_tail", "Metal1", least=high.width())
    box("Metal1", -foot / 2, high.bottom, foot / 2, ground_high[0] + 0.4)
    core.section("if_tail", "Metal1", -foot / 2 - 0.1, high.top + 0.15, foot / 2 + 0.1, high.top + 0.15)
    top = ground_high[1] + 0.6
    base_x = it_base.right - 0.4
    core.tap(base_x, it_base.center().y, 1)
    box("Metal2", base_x - 0.15, it_base.center().y + 0.3, base_x + 0.15, top)
    label("vb_if", "Metal2", base_x, top - 0.2)

    # tie the substrate on both ground rails and join the rails along both sides
    ptap = core.cell("ptap1", w="0.78u", l="0.78u")
    link = width("if_ground_side", "Metal4")
    stack = core.count("if_ground_side", "Via1")
    for low, high in (ground_low, ground_high):
        box("Metal1", edge, low, -edge, high)
        for sign in (1, -1):
            core.section("if_ground_side", "Metal1", sign * (edge + 3.0), low - 0.1, sign * (edge + 3.0), high + 0.1)
        for x in (edge + 1.8, edge + 4.5, -edge - 4.5, -edge - 1.8):
            core.place(ptap, x - 0.39, (low + high) / 2 - 0.39)
        for sign in (1, -1):
            via(sign * (edge + link / 2), (low + high) / 2, 1, 4, columns=math.ceil(stack / 2), rows=2, path="if_ground_side")
    for sign in (1, -1):
        wire("Metal4", sign * (edge + link / 2), sum(ground_low) / 2, sign * (edge + link / 2), sum(ground_high) / 2, link)
        core.section("if_ground_side", "Metal4", sign * edge - 0.1 * sign, 0, sign * (edge + link) + 0.1 * sign, 0)
    label("gnd", "Metal1", 0, sum(ground_low) / 2)

    core.write(path)
    return core


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/ember_core.gds"))
    args = parser.parse_args(argv)
    core = draw(Path(args.out))
    print(f"core.py: {len(core.sections)} sections and {len(core.groups)} cut groups sized from the current table")
    print(f"core.py: wrote {args.out}")


if __name__ == "__main__":
    main()
