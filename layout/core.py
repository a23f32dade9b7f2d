#!/usr/bin/env python3
"""Draw ember_core: the mixer core and the first IF stage."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

LAYERS = {"Activ": (1, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "M1pin": (8, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
LABEL = 25
CUT, CUT_SPACE, ENCLOSURE = 0.19, 0.22, 0.05
PAD = 0.4  # pads of 0.4 um meet the 0.144 um2 minimum area of Metal2 to Metal5
WIDE = 0.4
RING = 0.5  # the npn13G2 guard ring, shared by neighbours
RES_GAP = 0.3  # rppd side by side: their implant and blocking layers merge
RES_HEAD = 0.28  # rppd body edge to its contact centre
RES_EDGE = 0.61  # rppd body edge to its implant edge
RING_EDGE = 0.2  # npn13G2 ring to its implant edge
CLEAR = 0.4  # implant to a separate implant
TAP = 0.6  # collector and base taps sit this far either side of the emitter riser

# Quad placement. Each column reads ABBA, each row reads ABBA in RF phase, and pair a
# (emitters to ea) fills the left half with pair b as its mirror image.
QUAD = [["Q1", "Q2", "Q4", "Q3"],
        ["Q2", "Q1", "Q3", "Q4"],
        ["Q2", "Q1", "Q3", "Q4"],
        ["Q1", "Q2", "Q4", "Q3"]]
# collector, base and emitter side of each quad transistor
QUAD_NETS = {"Q1": ("mix_p", "rf_p", "ea"), "Q2": ("mix_n", "rf_n", "ea"),
             "Q3": ("mix_n", "rf_p", "eb"), "Q4": ("mix_p", "rf_n", "eb")}
# nets on the inner collector and base busses of each row; they alternate so p and n see the same wiring
INNER = [("mix_p", "rf_p"), ("mix_n", "rf_n"), ("mix_p", "rf_p"), ("mix_n", "rf_n")]
# interleaved load segments: A and B are the two loads, D a dummy tied to vcc at both ends
LOADS = "DABBAD"
MIX_TRUNK = 4.35  # mixer output trunks, clear of the RF trunks and inside the IF pair's base lines


def microns(value):
    value = value.lower()
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def schematic(name):
    """{instance: {parameter: value}} of the subcircuit in cells/NAME.spice."""
    found = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found[words[0]] = dict(word.split("=", 1) for word in words if "=" in word)
    return found


class Core:
    def __init__(self):
        import pya  # noqa: F401  (the kit's PCell library is written against pya)
        import sg13g2_pycell_lib  # noqa: F401

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ember_core")
        self.made = {}
        kit = db.Layout()
        kit.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.kit_npn = self.layout.create_cell("npn13G2")
        self.kit_npn.copy_tree(kit.cell("npn13G2"))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, width=WIDE):
        """A horizontal or vertical wire that reaches past its end points by half its width."""
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def cuts(self, layer, x, y, columns=1, rows=1):
        pitch = CUT + CUT_SPACE
        width, height = columns * pitch - CUT_SPACE, rows * pitch - CUT_SPACE
        for column in range(columns):
            for row in range(rows):
                left, bottom = x - width / 2 + column * pitch, y - height / 2 + row * pitch
                self.box(layer, left, bottom, left + CUT, bottom + CUT)
        return width, height

    def via(self, x, y, low, high, columns=1, rows=1, bare=False):
        """Cuts from metal low to metal high (1 to 5) at (x, y), with pads; bare leaves out the pad on metal low."""
        for level in range(low, high):
            width, height = self.cuts(f"Via{level}", x, y, columns, rows)
        for level in range(low + bare, high + 1):
            half_x, half_y = max(width / 2 + ENCLOSURE, PAD / 2), max(height / 2 + ENCLOSURE, PAD / 2)
            self.box(METALS[level - 1], x - half_x, y - half_y, x + half_x, y + half_y)

    def tap(self, x, y, toward, columns=1):
        """Via1 on a device strip at (x, y). Its Metal2 pad reaches away from the emitter metal (toward +1 up, -1 down)."""
        width, _ = self.cuts("Via1", x, y, columns)
        half = max(width / 2 + ENCLOSURE, PAD / 2)
        self.box("Metal2", x - half, y - toward * 0.1, x + half, y + toward * 0.3)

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


def progress(message):
    print(f"core.py: {message}", flush=True)


def draw(path):
    progress("reading sizes from cells/mixer_core.spice and cells/if_stage.spice")
    mixer, stage = schematic("mixer_core"), schematic("if_stage")
    core = Core()
    box, wire, via, label = core.box, core.wire, core.via, core.label

    # size the quad array and its resistor columns
    quad, collector, base, emitter, ring = core.npn(int(mixer["XQ1a"]["Nx"]))
    pitch_x, pitch_y = ring.width() - RING, ring.height() - RING
    columns = [(c - 1.5) * pitch_x for c in range(4)]
    rows = [(1.5 - r) * pitch_y for r in range(4)]
    lane = ring.top - RING - 0.5
    quad_w, quad_l = microns(mixer["XR1a"]["w"]), microns(mixer["XR1a"]["l"])
    resistor, (contact_low, contact_high) = core.rppd(mixer["XR1a"])
    if quad_l + 2 * RES_HEAD + 1.0 > lane:
        sys.exit(f"core.py: the quad emitter resistor (l = {quad_l}u) no longer fits between the emitter lanes")
    resistor_x = columns[0] + ring.left - RING_EDGE - CLEAR - 0.2 - quad_w
    side_trunk = resistor_x - 0.2 - CLEAR - WIDE / 2

    # split each mixer load in two segments; the RF trunks clear their row
    load_w, load_l = microns(mixer["XRlp"]["w"]) / 2, microns(mixer["XRlp"]["l"])
    load, (load_low, load_high) = core.rppd(mixer["XRlp"], f"{load_w:g}u")
    load_pitch = load_w + RES_GAP
    rf_trunk = 2.5 * load_pitch + load_w / 2 + 0.18 + CLEAR + RES_EDGE - RES_HEAD

    # choose each row's bus heights: the inner bus lies on the device strips
    trunks = {"mix_p": -MIX_TRUNK, "mix_n": MIX_TRUNK, "rf_p": -rf_trunk, "rf_n": rf_trunk}
    heights, reach = [], {}
    for r in range(4):
        inner_c, inner_b = INNER[r]
        outer_c, outer_b = ({"mix_p", "mix_n"} - {inner_c}).pop(), ({"rf_p", "rf_n"} - {inner_b}).pop()
        heights.append({inner_c: collector.center().y, outer_c: lane - 0.58,
                        inner_b: base.center().y, outer_b: -lane})
        for net, x in trunks.items():
            reach[r, net] = [x, x]

    # place the quad, tap it onto the busses and run each emitter out to its own resistor
    progress("drawing the quad")
    used = {}
    for r, row in enumerate(QUAD):
        y = rows[r]
        for c, name in enumerate(row):
            letter = "abcd"[used.setdefault(name, 0)]
            used[name] += 1
            c_net, b_net, side = QUAD_NETS[name]
            x, right = columns[c], c >= 2
            if right != (side == "eb"):
                sys.exit(f"core.py: {name} joins {side}, but its trunk runs on the other side")
            sign = -1 if right else 1
            core.place(quad, x - sign * emitter.center().x, y, mirror=right)
            for strip, net, offset, toward in ((collector, c_net, -TAP, 1), (base, b_net, TAP, -1)):
                tx, ty, target = x + sign * offset, y + strip.center().y, y + heights[r][net]
                reach[r, net] = [min(reach[r, net][0], tx), max(reach[r, net][1], tx)]
                core.tap(tx, ty, toward)
                if abs(target - ty) > 0.01:
                    core.stub(tx, ty + toward * 0.3, target)
                core.cuts("Via2", tx, target)

            inner = c in (1, 2)
            lane_y = y + (lane if inner else -lane)
            wire("Metal2", x, y + (emitter.top if inner else emitter.bottom), x, lane_y, 0.3)
            left = resistor_x if not right else -resistor_x - quad_w
            contact_x = left + quad_w - 0.6 if not right else left + 0.6
            wire("Metal2", x, lane_y, contact_x, lane_y, 0.3)
            if inner:
                move = core.place(resistor, left, lane_y - contact_high.center().y)
                far = move * contact_low
            else:
                move = core.place(resistor, left, lane_y - contact_low.center().y)
                far = move * contact_high
            core.tap(contact_x, lane_y, 1, columns=2)
            label(f"xmix/e{name[1]}{letter}", "Metal2", x, lane_y)

            # join the far contacts of a row's resistors on the side trunk
            trunk_x = side_trunk if not right else -side_trunk
            box("Metal1", trunk_x - sign * 0.3, far.bottom, far.right if not right else far.left, far.top)
            box("Metal1", trunk_x - 0.3, min(far.bottom, y), trunk_x + 0.3, max(far.top, y))
        for trunk_x in (side_trunk, -side_trunk):
            via(trunk_x, y, 1, 2, rows=3)

    # draw the busses only as far as their taps and trunk reach, to keep p and n apart
    for (r, net), (low, high) in reach.items():
        wire("Metal3", low, rows[r] + heights[r][net], high, rows[r] + heights[r][net])
        via(trunks[net], rows[r] + heights[r][net], 3, 4)
    for net, x in trunks.items():
        wire("Metal4", x, rows[3] + min(heights[3].values()), x, rows[0] + max(heights[0].values()))
    array_top, array_bottom = rows[0] + ring.top, rows[3] + ring.bottom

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
    for sign, side, base_net, lo_net in ((1, "ea", "lbp", "lo_p"), (-1, "eb", "lbn", "lo_n")):
        move = core.place(pair, sign * lo_x, lo_y, mirror=sign < 0)
        strip, base_strip, emitter_box = move * pair_c, move * pair_b, move * pair_e
        y = strip.center().y
        trunk_x = sign * side_trunk
        wire("Metal2", trunk_x, rows[0], trunk_x, y)
        wire("Metal2", trunk_x, y, strip.center().x, y, strip.height())
        box("Metal2", strip.left, strip.bottom, strip.right, strip.top)
        core.cuts("Via1", strip.center().x, y, columns=int(strip.width() / (CUT + CUT_SPACE)) - 1)
        label(f"xmix/{side}", "Metal2", trunk_x, y)

        # run the emitters down to the tail transistor's collector
        x = sign * (tail_x + tail_c.left + 0.9)
        box("Metal2", x - 0.7, emitter_box.bottom, x + 0.7, tail_y + tail_c.center().y - 0.15)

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

    # place the tail transistor and its degeneration above the lower ground rail
    move = core.place(tail, tail_x, tail_y)
    tail_strip, tail_base, tail_emitter = move * tail_c, move * tail_b, move * tail_e
    label("xmix/tail", "Metal2", 0, tail_strip.center().y)
    core.cuts("Via1", -(tail_x + tail_c.left + 0.9), tail_strip.center().y, columns=3)
    core.cuts("Via1", tail_x + tail_c.left + 0.9, tail_strip.center().y, columns=3)
    degeneration, (deg_low, deg_high) = core.rppd(mixer["XRT"])
    deg_w = microns(mixer["XRT"]["w"])
    deg_y = tail_y + tail_ring.bottom - RING_EDGE - CLEAR - RES_EDGE - microns(mixer["XRT"]["l"])
    move = core.place(degeneration, -deg_w / 2, deg_y)
    high, low = move * deg_high, move * deg_low
    box("Metal2", -0.5, high.center().y, 0.5, tail_emitter.bottom)
    core.tap(0, high.center().y, 1, columns=4)
    label("xmix/et", "Metal2", 0, high.center().y)
    base_x = tail_base.right - 0.4
    core.tap(base_x, tail_base.center().y, -1)
    bottom = min(cap_bottom, low.bottom) - 1.6
    box("Metal2", base_x - 0.15, bottom, base_x + 0.15, tail_base.center().y - 0.3)
    label("vb_mix", "Metal2", base_x, bottom + 0.2)
    ground_low = bottom + 0.6, bottom + 1.4
    box("Metal1", low.left, ground_low[0], low.right, low.top)

    # hang the mixer loads from vcc, interleaved, over their two output lanes
    progress("drawing the loads and the RF feeds")
    mix_n_y = array_top + 0.6
    mix_p_y = mix_n_y + 0.8
    load_y = mix_p_y + 0.8 - load_low.center().y
    edge = side_trunk - 1.0
    spans = {"mix_p": (edge, 1.5 * load_pitch), "mix_n": (-0.5 * load_pitch, -edge)}
    for net, y in (("mix_p", mix_p_y), ("mix_n", mix_n_y)):
        wire("Metal3", *spans[net][:1], y, spans[net][1], y)
        via(trunks[net], y, 3, 4)
        label(net, "Metal3", spans[net][0] if net == "mix_p" else spans[net][1], y)
    vcc_low = load_y + load_high.top + 0.3
    for k, kind in enumerate(LOADS):
        x = (k - 2.5) * load_pitch
        move = core.place(load, x - load_w / 2, load_y)
        high, low = move * load_high, move * load_low
        box("Metal1", high.left, high.bottom, high.right, vcc_low + 0.5)
        core.tap(x, low.center().y, -1)
        if kind == "D":
            box("Metal2", x - 0.15, low.center().y, x + 0.15, vcc_low + 0.5)
        else:
            target = mix_p_y if kind == "A" else mix_n_y
            core.stub(x, low.center().y - 0.3, target)
            core.cuts("Via2", x, target)

    # turn the RF base resistors between each RF trunk and the rf_bias lane, and feed RF from the sides
    rf_res, (rf_low, rf_high) = core.rppd(mixer["XRbp"])
    turn = db.DCplxTrans(1, 90, False, 0, 0)
    rf_bias_y = load_y + load_l / 2
    ends = []
    for sign, net in ((1, "rf_p"), (-1, "rf_n")):
        near, far = (rf_low, rf_high) if sign > 0 else (rf_high, rf_low)
        x, y = -sign * rf_trunk - (turn * near).center().x, rf_bias_y - (turn * near).center().y
        move = core.place(rf_res, x, y, turn=True)
        near_box, far_box = move * near, move * far
        via(near_box.center().x, near_box.center().y, 1, 4, bare=True)
        wire("Metal4", -sign * rf_trunk, rows[0], -sign * rf_trunk, near_box.center().y)
        via(far_box.center().x, far_box.center().y, 1, 3, bare=True)
        wire("Metal3", far_box.center().x, far_box.center().y, far_box.center().x, rf_bias_y + 0.8)
        ends.append(far_box.center().x)
        via(-sign * rf_trunk, 0, 4, 5)
        wire("Metal5", -sign * rf_trunk, 0, sign * edge, 0)
        label(net, "Metal5", sign * edge, 0)
    wire("Metal3", ends[0], rf_bias_y + 0.8, ends[1], rf_bias_y + 0.8)
    label("rf_bias", "Metal3", 0, rf_bias_y + 0.8)

    # run the vcc rail between the mixer loads and the IF stage loads
    vcc_high = vcc_low + 1.0
    box("Metal1", edge, vcc_low, -edge, vcc_high)
    box("Metal2", edge, vcc_low, -edge, vcc_high)
    x = edge + 0.5
    while x < -edge - 0.5:
        core.cuts("Via1", x, (vcc_low + vcc_high) / 2, rows=2)
        x += 1.5
    label("vcc", "Metal1", edge + 0.5, vcc_low + 0.5)

    # stand the IF stage loads on vcc, interleaved, under their two output lanes
    progress("drawing the IF stage")
    if_load_w = microns(stage["XRlp"]["w"]) / 2
    if_load, (il_low, il_high) = core.rppd(stage["XRlp"], f"{if_load_w:g}u")
    if_pitch = if_load_w + RES_GAP
    if_load_y = vcc_high + 0.3 - il_low.bottom
    out_n_y = if_load_y + il_high.top + 0.6
    out_p_y = out_n_y + 0.8
    spans = {"ifa_p": (edge, 1.5 * if_pitch), "ifa_n": (-0.5 * if_pitch, -edge)}
    for net, y in (("ifa_p", out_p_y), ("ifa_n", out_n_y)):
        wire("Metal3", spans[net][0], y, spans[net][1], y)
        label(net, "Metal3", spans[net][0] if net == "ifa_p" else spans[net][1], y)
    for k, kind in enumerate(LOADS):
        x = (k - 2.5) * if_pitch
        move = core.place(if_load, x - if_load_w / 2, if_load_y)
        high, low = move * il_high, move * il_low
        box("Metal1", low.left, vcc_high - 0.5, low.right, low.top)
        core.tap(x, high.center().y, 1)
        if kind == "D":
            box("Metal2", x - 0.15, vcc_high - 0.5, x + 0.15, high.center().y)
        else:
            target = out_p_y if kind == "A" else out_n_y
            core.stub(x, high.center().y + 0.3, target)
            core.cuts("Via2", x, target)

    # flip the IF pair so that its collectors face the loads; each instance has its own resistor above it
    if_npn, if_c, if_b, if_e, if_ring = core.npn(int(stage["XQpa"]["Nx"]))
    if_y = out_p_y + 0.8 + if_ring.top
    if_pitch_x = if_ring.width() - RING
    if_columns = [(c - 1.5) * if_pitch_x for c in range(4)]
    if_res_w = microns(stage["XRpa"]["w"])
    if_res, (ir_low, ir_high) = core.rppd(stage["XRpa"])
    if_res_y = if_y - if_ring.bottom + RING_EDGE + CLEAR + RES_EDGE
    base_y = if_y - if_b.center().y
    for c, (out, node) in enumerate((("ifa_p", "epa"), ("ifa_p", "epb"), ("ifa_n", "enb"), ("ifa_n", "ena"))):
        x, sign = if_columns[c], (-1 if c >= 2 else 1)
        core.place(if_npn, x - sign * if_e.center().x, if_y, mirror=c >= 2, flip=True)
        tx, ty = x - sign * TAP, if_y - if_c.center().y
        core.tap(tx, ty, -1)
        target = out_p_y if out == "ifa_p" else out_n_y
        core.stub(tx, ty - 0.3, target)
        core.cuts("Via2", tx, target)
        core.tap(x + sign * TAP, base_y, 1)
        core.cuts("Via2", x + sign * TAP, base_y)
        move = core.place(if_res, x - if_res_w / 2, if_res_y)
        high, low = move * ir_high, move * ir_low
        box("Metal2", x - 0.15, if_y - if_e.bottom, x + 0.15, low.center().y)
        core.tap(x, low.center().y, 1, columns=2)
        label(f"xif/{node}", "Metal2", x, low.center().y)
        core.tap(x, high.center().y, 1, columns=2)
        if_tail_y = high.center().y

    # bring the mixer outputs up to the IF pair's bases, and join its resistors in the tail lane
    for sign, net in ((1, "mix_p"), (-1, "mix_n")):
        wire("Metal3", sign * min(if_columns[0] - TAP, -MIX_TRUNK) - sign * 0.4, base_y,
             sign * max(if_columns[1] + TAP, -MIX_TRUNK) + sign * 0.4, base_y)
        via(trunks[net], base_y, 3, 4)
        wire("Metal4", trunks[net], rows[3], trunks[net], base_y)
    box("Metal2", if_columns[0] - 0.4, if_tail_y - 0.15, if_columns[3] + 0.4, if_tail_y + 0.3)
    label("xif/tail", "Metal2", 0, if_tail_y)

    # flip the IF tail transistor under its degeneration and the upper ground rail
    if_tail, it_c, it_b, it_e, it_ring = core.npn(int(stage["XQT"]["Nx"]))
    it_x = -it_e.center().x
    it_y = if_res_y + microns(stage["XRpa"]["l"]) + RES_EDGE + CLEAR + RING_EDGE + it_ring.top
    move = core.place(if_tail, it_x, it_y, flip=True)
    strip, it_base, it_emitter = move * it_c, move * it_b, move * it_e
    for sign in (1, -1):
        x = sign * (strip.width() / 2 - 1.0)
        box("Metal2", x - 0.7, if_tail_y - 0.15, x + 0.7, strip.center().y + 0.15)
        core.cuts("Via1", x, strip.center().y, columns=3)
    it_deg, (id_low, id_high) = core.rppd(stage["XRT"])
    it_deg_w = microns(stage["XRT"]["w"])
    move = core.place(it_deg, -it_deg_w / 2, it_y - it_ring.bottom + RING_EDGE + CLEAR + RES_EDGE)
    high, low = move * id_high, move * id_low
    box("Metal2", -0.4, it_emitter.top, 0.4, low.center().y)
    core.tap(0, low.center().y, 1, columns=2)
    label("xif/et", "Metal2", 0, low.center().y)
    ground_high = high.top + 0.3, high.top + 1.1
    box("Metal1", high.left, high.bottom, high.right, ground_high[0] + 0.4)
    top = ground_high[1] + 0.6
    base_x = it_base.right - 0.4
    core.tap(base_x, it_base.center().y, 1)
    box("Metal2", base_x - 0.15, it_base.center().y + 0.3, base_x + 0.15, top)
    label("vb_if", "Metal2", base_x, top - 0.2)

    # tie the substrate on both ground rails and join the rails along both sides
    ptap = core.cell("ptap1", w="0.78u", l="0.78u")
    for low, high in (ground_low, ground_high):
        box("Metal1", edge, low, -edge, high)
        for x in (edge + 1.0, edge + 4.0, -edge - 4.0, -edge - 1.0):
            core.place(ptap, x - 0.39, (low + high) / 2 - 0.39)
        for sign in (1, -1):
            via(sign * (edge + 0.4), (low + high) / 2, 1, 4, rows=2)
    for sign in (1, -1):
        wire("Metal4", sign * (edge + 0.4), sum(ground_low) / 2, sign * (edge + 0.4), sum(ground_high) / 2, 0.6)
    label("gnd", "Metal1", 0, sum(ground_low) / 2)

    core.write(path)
    return core


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/ember_core.gds"))
    args = parser.parse_args(argv)
    draw(Path(args.out))
    print(f"core.py: wrote {args.out}")


if __name__ == "__main__":
    main()
