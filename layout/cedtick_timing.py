import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thickox": (44, 0),
         "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
         "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
CUTS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cell, cut, x, y, runs="vv"):
    # runs: direction of the lower and upper metal, v or h
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal, run in zip(CUTS[cut], runs):
        side = 0.105 if metal == "m1" else 0.1
        if run == "v":
            rect(cell, metal, x - side, y - 0.145, x + side, y + 0.145)
        else:
            rect(cell, metal, x - 0.145, y - side, x + 0.145, y + side)


def label(cell, metal, x, y, text):
    number = LAYER[metal][0]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
    cell.shapes(layout.layer(number, 2)).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


class Device:
    def __init__(self, block, kind, params, x, y):
        self.kind = kind
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        self.shift = db.DVector(snap(x), snap(y))
        block.cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(self.shift)))
        block.devices.append(self)

    def boxes(self, layer):
        return [box.moved(self.shift) for box in boxes(self.cell, layer)]

    @property
    def activ(self):
        return self.boxes("activ")[0]

    @property
    def strips(self):
        return [box.center().x for box in self.boxes("m1")]

    @property
    def fingers(self):
        return self.boxes("poly")


class Block:
    # every terminal takes a metal2 stub to its net's metal3 track in a channel beside its row,
    # and metal4 columns join the tracks of a net that lies in several channels.

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.devices = []
        self.terminals = []
        self.channels = {}

    def mos(self, kind, x, y, w, l, strips, gate, ng=1, up=False, channels=("top", "mid"), gate_at=None):
        # (x, y) is the activ corner on the gate contact side
        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": ng}
        height = boxes(layout.create_cell(kind, "SG13_dev", params), "activ")[0].height()
        device = Device(self, kind, params, x, y - height if up else y)
        activ, lines, gates = device.activ, device.boxes("m1"), device.boxes("poly")
        assert len(lines) == len(strips) == ng + 1, (kind, strips)
        sign = 1 if up else -1

        # source and drain
        # the via sits 0.1 um from the far end of the activ, so that on a 0.3 um device its stub clears the gate stub.
        level = activ.bottom + 0.1 if up else activ.top - 0.1
        for line, net in zip(lines, strips):
            centre = line.center().x
            via(self.cell, "via1", centre, level)
            rect(self.cell, "m1", centre - 0.105, level + sign * 0.145, centre + 0.105, level - sign * 0.3)
            self.terminals.append((net, centre, level, -sign, channels[0]))

        # gate contacts on one poly bar
        edge = activ.top if up else activ.bottom
        first, last = gates[0].center().x, gates[-1].center().x
        for box in gates:
            centre = box.center().x
            rect(self.cell, "poly", box.left, edge, box.right, edge + sign * 0.3)
            rect(self.cell, "cont", centre - 0.08, edge + sign * 0.23, centre + 0.08, edge + sign * 0.39)
        rect(self.cell, "poly", min(gates[0].left, first - 0.15), edge + sign * 0.16,
             max(gates[-1].right, last + 0.15), edge + sign * 0.46)
        contact = (first + last) / 2 if gate_at is None else gate_at
        rect(self.cell, "m1", min(first, contact) - 0.16, edge + sign * 0.18, max(last, contact) + 0.16, edge + sign * 0.48)
        via(self.cell, "via1", contact, edge + sign * 0.33, "hv")
        self.terminals.append((gate, contact, edge + sign * 0.33, sign, channels[1]))
        return device

    def tap(self, kind, x, y, net, up=False, channel="top"):
        width = 1.0 if kind == "ntap1" else 0.78
        device = Device(self, kind, {"w": f"{width}u", "l": "0.78u"}, x, y - 0.78 if up else y)
        centre = device.activ.center()
        via(self.cell, "via1", centre.x, centre.y)
        self.terminals.append((net, centre.x, centre.y, -1 if up else 1, channel))
        return device

    def place(self, kind, x, y, w=1.0, l=0.78, ng=1, top=False):
        # (x, y) is the lower left corner of the activ, or its upper left with top
        if kind in ("ntap1", "ptap1"):
            params = {"w": f"{w}u", "l": "0.78u"}
        else:
            params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": ng}
        height = boxes(layout.create_cell(kind, "SG13_dev", params), "activ")[0].height()
        return Device(self, kind, params, x, y - height if top else y)

    def contact(self, device, fingers, side, at=None):
        # one poly bar over the chosen fingers, contacted once at x = at, which may lie beside them to leave a strip free
        polys = [device.fingers[index] for index in fingers]
        sign = 1 if side == "top" else -1
        edge = device.activ.top if side == "top" else device.activ.bottom
        at = (polys[0].center().x + polys[-1].center().x) / 2 if at is None else at
        for box in polys:
            rect(self.cell, "poly", box.left, edge, box.right, edge + sign * 0.3)
        rect(self.cell, "poly", min(polys[0].left, at - 0.15), edge + sign * 0.16, max(polys[-1].right, at + 0.15),
             edge + sign * 0.46)
        rect(self.cell, "cont", at - 0.08, edge + sign * 0.23, at + 0.08, edge + sign * 0.39)
        rect(self.cell, "m1", at - 0.155, edge + sign * 0.18, at + 0.155, edge + sign * 0.48)
        return at, edge + sign * 0.33

    def stub(self, device, index, y):
        # a strip carried on in metal1 to y
        x = device.strips[index]
        rect(self.cell, "m1", x - 0.08, device.activ.center().y, x + 0.08, y)
        return x

    def path(self, layer, points, width=None):
        width = width or (0.16 if layer == "m1" else 0.2)
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            rect(self.cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2,
                 max(y0, y1) + width / 2)

    def stack(self, x, y, cuts=("via1", "via2")):
        # a supply strip or tap down to its rail, with pads large enough for the minimum areas
        for cut in cuts:
            via(self.cell, cut, x, y)
            upper = CUTS[cut][1]
            if cut != cuts[-1]:
                rect(self.cell, upper, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def cover(self, layer, devices):
        box = db.DBox()
        for device in devices:
            for part in device.boxes(layer):
                box += part
        rect(self.cell, layer, box.left, box.bottom, box.right, box.top)

    def channel(self, name, y, direction, entries, widths=None):
        # tracks from y outward; nets joined by / share one track end to end
        widths = widths or {}
        tracks = {}
        for index, entry in enumerate(entries):
            width = widths.get(entry, 0.2)
            y += direction * width / 2
            for net in entry.split("/"):
                tracks[net] = (y, width)
            following = widths.get(entries[min(index + 1, len(entries) - 1)], 0.2)
            y += direction * (width / 2 + (0.24 if max(width, following) > 0.39 else 0.22))
        self.channels[name] = tracks
        return y

    def level(self, channel, net):
        return self.channels[channel][net][0]

    def wire(self, feeds=(), exits=(), left=None, right=None):
        # feeds: metal4 columns (net, x, channels or y of their ends); exits: tracks run out to an edge
        spans, stubs = {}, []
        for net, x, y, direction, channel in self.terminals:
            level = self.level(channel, net)
            assert (level - y) * direction > 0, (self.cell.name, net, channel)
            box = db.DBox(x - 0.1, min(y, level) - 0.145, x + 0.1, max(y, level) + 0.145)
            rect(self.cell, "m2", box.left, box.bottom, box.right, box.top)
            via(self.cell, "via2", x, level, "vh")
            stubs.append((net, box))
            spans.setdefault((channel, net), []).append(x)
        clashes = [(net, other) for index, (net, box) in enumerate(stubs)
                   for other, second in stubs[index + 1:] if net != other and box.enlarged(0.205, 0.205).overlaps(second)]
        assert not clashes, (self.cell.name, clashes)

        for net, x, *ends in feeds:
            levels = [end if isinstance(end, float) else self.level(end, net) for end in ends]
            rect(self.cell, "m4", x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145)
            for end in ends:
                if not isinstance(end, float):
                    via(self.cell, "via3", x, self.level(end, net), "hv")
                    spans.setdefault((end, net), []).append(x)
        sides = {}
        for net, channel, side in exits:
            sides[(channel, net)] = side
            spans[(channel, net)].append(right if side == "right" else left)

        drawn = []
        for (channel, net), places in spans.items():
            level, width = self.channels[channel][net]
            low, high = min(places) - 0.2, max(places) + 0.2
            if high - low < 0.8:
                low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
            side = sides.get((channel, net), "")
            low = left if side in ("left", "both") else low
            high = right if side in ("right", "both") else high
            rect(self.cell, "m3", low, level - width / 2, high, level + width / 2)
            drawn.append((channel, level, low, high, net))
        drawn.sort()
        for first, second in zip(drawn, drawn[1:]):
            assert first[:2] != second[:2] or second[2] > first[3] + 0.21, (self.cell.name, first, second)
        unused = {net for tracks in self.channels.values() for net in tracks} - {net for _, net in spans}
        assert not unused, (self.cell.name, unused)


def steer():
    block = Block("steer")
    high = block.channel("mid", 0.9, 1, ["pd", "rdy_n", "q/qb", "rdy"]) + 0.9

    # nmos row, mirrored about x = 0
    # the q and qb gates are contacted at x = -1.9 and 1.9, under the gates of the pmos switches.
    devices = []
    for side, c, q in ((-1, "c1", "q"), (1, "c2", "qb")):
        for index, (strips, gate, w) in enumerate(((["vss", c], q, 1.0), ([c, "vss"], "pd", 0.5), (["vss", c], "rdy_n", 0.5))):
            centre = side * 1.73 * (index + 1)
            devices.append(block.mos("nmosHV", centre - 0.565, 0.0, w, 0.45, strips[::side], gate, up=True,
                                     channels=("bottom", "mid"), gate_at=side * 1.9 if index == 0 else None))
    devices.append(block.mos("nmosHV", -0.565, 0.0, 0.3, 0.45, ["vss", "rdy_n"], "rdy", up=True, channels=("bottom", "mid")))
    block.cover("thickox", devices)
    for side in (-1, 1):
        block.tap("ptap1", side * 6.9 - 0.39, 0.0, "vss", up=True, channel="bottom")

    # pmos row
    thin = [block.mos("pmos", -2.305, high, 1.0, 0.13, ["c1", "iout"], "q"),
            block.mos("pmos", 1.495, high, 1.0, 0.13, ["iout", "c2"], "qb")]
    thick = block.mos("pmosHV", -0.565, high, 0.3, 0.45, ["vdda", "rdy_n"], "rdy")
    block.cover("thickox", [thick])
    block.cover("psd", thin + [thick])
    taps = [block.tap("ntap1", side * 3.4 - 0.5, high, "vdda") for side in (-1, 1)]
    block.cover("nwell", thin + [thick] + taps)

    # wiring
    block.top = block.channel("top", high + 1.4, 1, ["c1/c2", "iout", "rdy_n", "vdda"], {"vdda": 0.6}) + 0.3
    block.bottom = block.channel("bottom", -1.4, -1, ["c1/c2", "rdy_n", "vss"], {"vss": 0.6}) - 0.3
    block.left, block.right = -7.5, 7.5
    block.wire(feeds=[("c1", -7.0, "top", "bottom", block.top), ("c2", 7.0, "top", "bottom", block.top),
                      ("rdy_n", 0.0, "top", "mid", "bottom"), ("iout", 0.6, block.bottom, "top"),
                      ("pd", -1.2, block.bottom, "mid"), ("rdy", 1.2, block.bottom, "mid"),
                      ("q", -2.5, block.bottom, "mid"), ("qb", 2.5, block.bottom, "mid")],
               exits=[("c1", "bottom", "left"), ("c2", "bottom", "right"), ("vdda", "top", "both"), ("vss", "bottom", "both")],
               left=block.left, right=block.right)
    return block


def srlatch():
    # each column holds a pmos and an nmos on one gate net, so that their gate stubs coincide.
    block = Block("srlatch")
    columns = [("set_n", ["vdda", "q0"], 0.5, ["q0", "n1"], 1.0),
               ("qi", ["q0", "vdda"], 0.5, ["n1", "vss"], 1.0),
               ("q0", ["vdda", "q1"], 0.5, ["vss", "q1"], 0.5),
               ("q1", ["q", "vdda"], 1.0, ["q", "vss"], 0.5),
               ("rdy", ["vdda", "rdy_n"], 0.5, ["rdy_n", "vss"], 0.5),
               ("pd", ["vdda", "run_p"], 1.0, ["run", "vss"], 0.5),
               ("q1", ["osc", "vdda"], 1.0, ["osc", "vss"], 0.5),
               ("rdy_n", ["run_p", "run"], 1.0, ["run", "vss"], 0.5),
               ("run", ["qi", "vdda"], 0.5, ["n3", "vss"], 1.5),
               ("qb1", ["vdda", "qb"], 1.0, ["vss", "qb"], 0.5),
               ("qi", ["qb1", "vdda"], 0.5, ["qb1", "vss"], 0.5),
               ("q0", ["vdda", "qi"], 0.5, ["n2", "n3"], 1.5),
               ("clr_n", ["qi", "vdda"], 0.5, ["qi", "n2"], 1.5)]
    high = block.channel("mid", 0.9, 1, ["set_n/clr_n", "q0", "pd", "rdy", "rdy_n", "q1", "run", "qi", "qb1"]) + 0.9
    pmos, nmos = [], []
    for index, (gate, p_strips, p_width, n_strips, n_width) in enumerate(columns):
        x = (index - 6) * 1.65
        pmos.append(block.mos("pmosHV", x - 0.54, high, p_width, 0.4, p_strips, gate, gate_at=x))
        nmos.append(block.mos("nmosHV", x - 0.565, 0.0, n_width, 0.45, n_strips, gate, up=True,
                              channels=("bottom", "mid"), gate_at=x))
    taps = []
    for side in (-1, 1):
        taps.append(block.tap("ntap1", side * 12.3 - 0.5, high, "vdda"))
        block.tap("ptap1", side * 11.8 - 0.39, 0.0, "vss", up=True, channel="bottom")
    block.cover("thickox", pmos)
    block.cover("thickox", nmos)
    block.cover("psd", pmos)
    block.cover("nwell", pmos + taps)

    # wiring
    top = max(device.activ.top for device in pmos)
    block.top = block.channel("top", top + 0.45, 1, ["qi", "q0", "q1", "osc", "q/qb", "qb1", "rdy_n", "run_p", "run", "vdda"],
                              {"vdda": 0.6}) + 0.3
    bottom = min(device.activ.bottom for device in nmos)
    block.bottom = block.channel("bottom", bottom - 0.45, -1, ["n1", "n2", "n3", "q0", "q1", "q/qb", "osc", "qb1", "rdy_n", "run",
                                                                "qi", "vss"], {"vss": 0.6}) - 0.3
    block.left, block.right = -13.2, 13.2
    inner = [(net, x, "top", "mid", "bottom") for net, x in (("q0", -9.0), ("q1", -6.0), ("rdy_n", -3.5), ("run", 3.4),
                                                             ("qb1", 6.0), ("qi", 9.0))]
    block.wire(feeds=inner + [("q", -2.5, "bottom", "top", block.top), ("qb", 2.5, "bottom", "top", block.top),
                              ("osc", -0.6, block.bottom, "bottom", "top"), ("iout", 0.6, block.bottom, block.top),
                              ("pd", -1.2, block.bottom, "mid", block.top), ("rdy", 1.2, block.bottom, "mid", block.top)],
               exits=[("set_n", "mid", "left"), ("clr_n", "mid", "right"), ("vdda", "top", "both"), ("vss", "bottom", "both")],
               left=block.left, right=block.right)
    return block


def xdet():
    # each stage is placed as one column across the three rows, so that its inner nodes cross the
    # channels between the rows on short metal1 stubs and meet on short metal2 levels.
    block = Block("xdet")
    low, high = 4.6, 11.2
    levels = [7.6, 8.3, 9.0, 9.7, 10.35]

    # top row, vdda part
    header = block.place("pmosHV", 2.05, high, 2.0, 0.45, 2)
    rdy_p = block.place("pmosHV", header.activ.right + 0.6, high, 0.3, 0.45)
    run_p = block.place("pmosHV", rdy_p.activ.right + 0.6, high, 1.2, 0.45, 2)
    hold_p = block.place("pmosHV", run_p.activ.right + 0.6, high, 0.3, 0.45)
    block.cover("thickox", [header, rdy_p, run_p, hold_p])
    tap_a = block.place("ntap1", hold_p.activ.right + 0.9, high + 0.61)
    source = block.place("pmos", tap_a.activ.right + 0.75, high, 8.0, 0.5, 4)
    # the nand pull-ups and the x2 preset are thick. the pcell's oxide and well reach 0.62 um past its diffusion,
    # so the pair stands 0.95 um clear of the thin starving source and the vddh island moves out to keep its well spacing.
    nand_p = block.place("pmosHV", source.activ.right + 0.95, high, 0.6, 0.45, 2)
    starved_p = block.place("pmosHV", nand_p.activ.right + 0.75, high, 1.0, 0.45, 2)
    block.cover("thickox", [nand_p, starved_p])
    vdda_part = [header, rdy_p, run_p, hold_p, tap_a, source, nand_p, starved_p]

    # top row, vddh island
    pull_up = block.place("pmos", starved_p.activ.right + 2.75, high, 0.3, 0.13)
    regen = block.place("pmos", pull_up.activ.right + 0.6, high, 0.5, 0.5)
    regen_source = block.place("pmos", regen.activ.right + 0.6, high, 4.0, 2.0, 2)
    pull_source = block.place("pmos", regen_source.activ.right + 0.6, high, 8.0, 0.5, 4)
    tap_h = block.place("ntap1", pull_source.activ.right + 0.75, high + 0.61)
    island = [pull_up, regen, regen_source, pull_source, tap_h]

    # each nwell stays under 3 um across, because the deck generates nBuLay in wider wells and the taps' own nBuLay notches it.
    block.cover("psd", vdda_part[:4])
    block.cover("psd", vdda_part[5:])
    block.cover("psd", island[:-1])
    block.cover("nwell", vdda_part)
    block.cover("nwell", island)

    # middle row
    rdy_n = block.place("nmosHV", rdy_p.activ.left, low + 2.0, 0.3, 0.45, top=True)
    run_n = block.place("nmosHV", run_p.activ.left, low + 2.0, 0.6, 0.45, 2, top=True)
    hold_n = block.place("nmosHV", hold_p.activ.left, low + 2.0, 0.3, 0.45, top=True)
    block.cover("thickox", [rdy_n, run_n, hold_n])
    tap_s = block.place("ptap1", header.activ.center().x - 0.39, low + 0.61, 0.78)
    # the nand sits under its pull-ups, and the thick foot of the stack moves to its left
    cascode = block.place("nmos", starved_p.strips[1] - 0.66, low, 1.0, 0.13)
    stack = block.place("nmos", cascode.activ.left - 1.41, low, 2.0, 0.13)
    nand_n = block.place("nmosHV", nand_p.activ.left - 0.95, low + 2.0, 0.6, 0.45, 2, top=True)
    foot = block.place("nmosHV", nand_n.activ.left - 1.73, low, 2.0, 0.45)
    block.cover("thickox", [foot, nand_n])
    second = block.place("nmos", cascode.activ.right + 0.6, low + 2.0, 0.15, 0.13, top=True)
    reset = block.place("nmosHV", second.activ.right + 0.6, low, 0.3, 0.45)
    block.cover("thickox", [reset])
    mirror = block.place("nmos", regen.strips[0] - 0.15, low, 16.0, 0.13, 8)
    tap_m = block.place("ptap1", mirror.activ.right + 0.6, low + 0.61, 0.78)

    # bottom row
    pair = block.place("pmos", mirror.activ.center().x - 2.91, 0.0, 4.0, 1.0, 4)
    tail = block.place("pmos", pair.activ.left - 15.18, 0.0, 12.0, 2.0, 6)
    taps = [block.place("ntap1", tail.activ.left - 1.75, 0.61), block.place("ntap1", pair.activ.right + 0.75, 0.61)]
    block.cover("psd", [tail, pair])
    block.cover("nwell", [tail, pair] + taps)
    block.left, block.right = -0.5, tap_h.activ.right + 1.3
    edge = block.right - 0.8

    # supply rails over the rows
    rails = {"bottom": 1.0, "middle": low + 1.0, "top": high + 1.0}
    rect(block.cell, "m3", 1.2, rails["bottom"] - 0.3, tap_h.activ.center().x + 0.2, rails["bottom"] + 0.3)
    rect(block.cell, "m3", tap_s.activ.center().x - 0.2, rails["middle"] - 0.3, block.right, rails["middle"] + 0.3)
    rect(block.cell, "m3", header.activ.left, rails["top"] - 0.3, starved_p.activ.right + 0.9, rails["top"] + 0.3)
    rect(block.cell, "m3", regen_source.activ.left, rails["top"] - 0.3, tap_h.activ.center().x + 0.2, rails["top"] + 0.3)
    for device in taps:
        block.stack(device.activ.center().x, rails["bottom"])
    for index in (0, 2, 4, 6):
        block.stack(tail.strips[index], rails["bottom"])
    for device, index in ((run_n, 0), (run_n, 2), (hold_n, 0), (rdy_n, 0), (nand_n, 0), (second, 1)):
        block.stub(device, index, rails["middle"])
        block.stack(device.strips[index], rails["middle"])
    for device, index in ((foot, 0), (mirror, 4), (tap_s, 0), (tap_m, 0)):
        block.stack(device.strips[index], rails["middle"])
    block.stub(reset, 0, low - 0.3)
    via(block.cell, "via1", reset.strips[0], reset.activ.center().y)
    block.path("m2", [(reset.strips[0], reset.activ.center().y), (reset.strips[0], rails["middle"])])
    block.stack(reset.strips[0], rails["middle"], ("via2",))
    for device, index in ((header, 1), (rdy_p, 0), (run_p, 0), (hold_p, 0), (nand_p, 0), (nand_p, 2), (starved_p, 0)):
        block.stub(device, index, rails["top"])
        block.stack(device.strips[index], rails["top"])
    for device, index in ((tap_a, 0), (source, 0), (source, 2), (source, 4), (regen_source, 0), (regen_source, 2),
                          (pull_source, 0), (pull_source, 2), (pull_source, 4), (tap_h, 0)):
        block.stack(device.strips[index], rails["top"])

    # the nand's middle node, widened for the metal1 area rule
    block.stub(nand_n, 1, low + 1.4)

    # vddh from the header down the left side, and from the island down the right side
    for index in (0, 2):
        via(block.cell, "via1", header.strips[index], high + 0.2, "vh")
    block.path("m2", [(1.5, high + 0.2), (header.strips[2], high + 0.2)])
    block.stack(1.5, high + 0.2, ("via2", "via3"))
    block.path("m4", [(1.5, high + 0.2), (1.5, rails["bottom"])])
    block.stack(1.5, rails["bottom"], ("via3",))
    x = tap_h.activ.center().x
    block.path("m2", [(x, rails["top"]), (x, rails["bottom"])])
    block.stack(x, rails["bottom"], ("via2",))

    # vbp, vref and inp below the bottom row
    x, y = block.contact(tail, range(6), "bottom", tail.fingers[-1].center().x)
    via(block.cell, "via1", x, y)
    block.path("m2", [(x, y), (x, -1.1)])
    via(block.cell, "via2", x, -1.1)
    block.path("m3", [(x, -1.1), (block.right, -1.1)])
    x, y = block.contact(pair, (1, 2), "bottom", pair.strips[2])
    via(block.cell, "via1", x, y)
    block.path("m2", [(x, y), (x, -1.8), (edge, -1.8)])
    for finger in (0, 3):
        x, y = block.contact(pair, (finger,), "bottom")
        block.path("m1", [(x, y), (x, -2.6)])
        via(block.cell, "via1", x, -2.6, "vh")
    block.path("m2", [(pair.fingers[0].center().x, -2.6), (edge, -2.6)])
    for y in (-1.8, -2.6):
        via(block.cell, "via2", edge, y)
        block.path("m3", [(edge, y), (block.right, y)])

    # tail, n1 and d1 between the bottom and middle rows
    for x in [tail.strips[index] for index in (1, 3, 5)] + [pair.strips[index] for index in (1, 3)]:
        block.path("m1", [(x, 0.5), (x, 2.5)])
        via(block.cell, "via1", x, 2.5)
    x, y = block.contact(cascode, (0,), "bottom", cascode.strips[1])
    block.path("m1", [(x, y), (x, 2.5)])
    via(block.cell, "via1", x, 2.5)
    block.path("m2", [(tail.strips[1], 2.5), (pair.strips[3], 2.5)])
    block.path("m1", [(pair.strips[2], 0.5), (pair.strips[2], 3.3)])
    block.stub(reset, 1, 3.3)
    for x in (pair.strips[2], reset.strips[1], mirror.strips[0]):
        via(block.cell, "via1", x, 3.3)
    block.path("m2", [(reset.strips[1], 3.3), (pair.strips[2], 3.3)])
    x, y = block.contact(mirror, range(8), "bottom", mirror.strips[8])
    block.stub(mirror, 8, y)
    for index in (0, 4):
        block.path("m1", [(pair.strips[index], 0.5), (pair.strips[index], 4.1)])
        via(block.cell, "via1", pair.strips[index], 4.1)
    block.path("m2", [(pair.strips[0], 4.1), (pair.strips[4], 4.1)])
    block.path("m1", [(pair.strips[4], 4.1), (pair.strips[4], y), (x, y)])

    # n1 rises along the mirror's own strip into the regeneration device's drain
    block.path("m1", [(mirror.strips[0], 3.3), (mirror.strips[0], high + 0.25)])

    # stack sources bridged under the middle row
    block.path("m1", [(stack.strips[1], stack.activ.center().y), (stack.strips[1], low - 0.33),
                      (cascode.strips[0], low - 0.33), (cascode.strips[0], cascode.activ.center().y)])
    block.path("m1", [(foot.strips[1], foot.activ.center().y), (foot.strips[1], low - 0.33),
                      (stack.strips[0], low - 0.33), (stack.strips[0], stack.activ.center().y)])

    # channel between the middle and top rows
    # x2 shares its level with run, which ends short of it, so that x2 runs beside no node that moves against it.
    def drop(x, y, level):
        block.path("m1", [(x, y), (x, levels[level])])
        via(block.cell, "via1", x, levels[level], "vh")

    def run(level, first, last):
        block.path("m2", [(first, levels[level]), (last, levels[level])])

    bottom_pads, top_pads = low + 2.33, high - 0.33

    # x2
    drop(cascode.strips[1], cascode.activ.center().y, 1)
    block.path("m1", [(cascode.strips[1], levels[1]), (starved_p.strips[1], starved_p.activ.center().y)])
    x, y = block.contact(second, (0,), "top", second.strips[1])
    drop(x, y, 1)
    x, y = block.contact(pull_up, (0,), "bottom", pull_up.strips[0] - 0.45)
    drop(x, y, 1)
    x, y = block.contact(regen, (0,), "bottom")
    drop(x, y, 1)
    run(1, cascode.strips[1], x)

    # n1
    x, y = block.contact(starved_p, (1,), "bottom", starved_p.strips[2])
    drop(x, y, 4)
    x, y = block.contact(stack, (0,), "top")
    drop(x, y, 4)
    via(block.cell, "via1", mirror.strips[0], levels[4], "vh")
    run(4, x, mirror.strips[0])

    # a
    x, y = block.contact(nand_n, (1,), "top", nand_p.fingers[1].center().x + 0.04)
    block.contact(nand_p, (1,), "bottom")
    block.path("m1", [(x, y), (x, top_pads)])
    via(block.cell, "via1", x, levels[3], "vh")
    drop(block.stub(second, 0, bottom_pads), bottom_pads, 3)
    drop(block.stub(pull_up, 0, top_pads), top_pads, 3)
    run(3, x, pull_up.strips[0])

    # out_n, up through the nand's pull-ups
    block.path("m1", [(nand_n.strips[2], nand_n.activ.center().y), (nand_n.strips[2], bottom_pads + 0.05),
                      (nand_p.strips[1], bottom_pads + 0.05), (nand_p.strips[1], high + 4.5)])

    # run
    drop(block.stub(run_n, 1, bottom_pads), bottom_pads, 1)
    drop(block.stub(run_p, 2, top_pads), top_pads, 1)
    x, y = block.contact(hold_n, (0,), "top")
    block.contact(hold_p, (0,), "bottom")
    block.path("m1", [(x, y), (x, top_pads)])
    via(block.cell, "via1", x, levels[1], "vh")
    x, y = block.contact(nand_p, (0,), "bottom", nand_p.fingers[0].center().x - 0.06)
    drop(x, y, 1)
    x, y = block.contact(nand_n, (0,), "top", nand_n.strips[0])
    drop(x, y, 1)
    x, y = block.contact(foot, (0,), "top")
    drop(x, y, 1)
    x, y = block.contact(starved_p, (0,), "bottom", starved_p.activ.left - 0.28)
    drop(x, y, 1)
    run(1, run_n.strips[1], x)

    # hold
    block.stub(hold_n, 1, top_pads)
    block.stub(hold_p, 1, bottom_pads)
    via(block.cell, "via1", hold_n.strips[1], levels[0], "vh")
    x, y = block.contact(reset, (0,), "top", reset.strips[1])
    drop(x, y, 0)
    run(0, hold_n.strips[1], x)

    # p3 and p5
    for device, index in ((pull_up, 1), (pull_source, 1), (pull_source, 3)):
        drop(block.stub(device, index, top_pads), top_pads, 0)
    run(0, pull_up.strips[1], pull_source.strips[3])
    for device in (regen, regen_source):
        drop(block.stub(device, 1, top_pads), top_pads, 2)
    run(2, regen.strips[1], regen_source.strips[1])

    # rdy_n, pd and rdy
    block.contact(rdy_n, (0,), "top")
    x, y = block.contact(rdy_p, (0,), "bottom")
    block.path("m1", [(x, bottom_pads), (x, top_pads)])
    via(block.cell, "via1", x, levels[4], "vh")
    block.stub(rdy_n, 1, top_pads)
    block.stub(rdy_p, 1, bottom_pads)
    via(block.cell, "via1", rdy_n.strips[1], levels[2], "vh")
    for finger, level in ((0, 3), (1, 2)):
        x, y = block.contact(run_n, (finger,), "top")
        block.contact(run_p, (finger,), "bottom")
        block.path("m1", [(x, y), (x, top_pads)])
        via(block.cell, "via1", x, levels[level], "vh")
    run(2, rdy_n.strips[1], run_n.fingers[1].center().x)
    run(3, 0.4, run_n.fingers[0].center().x)
    run(4, 0.9, rdy_p.fingers[0].center().x)

    # lines above the top row
    lines = {"vbp": high + 2.9, "p1": high + 3.6, "out_n": high + 4.5, "rdy": high + 5.2, "pd": high + 5.9, "vdda": high + 6.9}
    pads = [block.contact(device, range(len(device.fingers)), "top", device.strips[index])
            for device, index in ((source, 2), (regen_source, 1), (pull_source, 2))]
    for x, y in pads:
        block.path("m1", [(x, y), (x, lines["vbp"])])
        via(block.cell, "via1", x, lines["vbp"], "vh")
    block.path("m2", [(pads[0][0], lines["vbp"]), (edge, lines["vbp"])])
    block.stack(edge, lines["vbp"], ("via2", "via3"))
    block.path("m4", [(edge, lines["vbp"]), (edge, -1.1)])
    block.stack(edge, -1.1, ("via3",))
    for device, index in ((source, 1), (source, 3), (starved_p, 2)):
        via(block.cell, "via1", block.stub(device, index, lines["p1"]), lines["p1"], "vh")
    block.path("m2", [(source.strips[1], lines["p1"]), (starved_p.strips[2], lines["p1"])])
    via(block.cell, "via1", nand_p.strips[1], lines["out_n"], "vh")
    block.path("m2", [(nand_p.strips[1], lines["out_n"]), (edge, lines["out_n"])])
    x, y = block.contact(header, (0, 1), "top", header.strips[0])
    block.path("m1", [(x, y), (x, lines["pd"])])
    via(block.cell, "via1", x, lines["pd"], "vh")
    for net, x, level in (("pd", 0.4, 3), ("rdy", 0.9, 4)):
        block.path("m2", [(x, levels[level]), (x, lines[net]), (edge, lines[net])])
    for net in ("out_n", "rdy", "pd"):
        via(block.cell, "via2", edge, lines[net])
        block.path("m3", [(edge, lines[net]), (block.right, lines[net])])
    x = starved_p.activ.right + 0.9
    rect(block.cell, "m3", x - 0.3, rails["top"] - 0.3, x + 0.3, lines["vdda"] + 0.3)
    rect(block.cell, "m3", x - 0.3, lines["vdda"] - 0.3, block.right, lines["vdda"] + 0.3)

    block.bottom, block.top = -3.0, lines["vdda"] + 0.6
    block.exits = {"vbp": -1.1, "vref": -1.8, "inp": -2.6, "vss": rails["middle"], "out_n": lines["out_n"], "rdy": lines["rdy"],
                   "pd": lines["pd"], "vdda": lines["vdda"]}
    return block


def capbank():
    # 6 x 6 units, c1 and c2 in the inner 4 x 4, a ring of dummies on vss
    block = Block("capbank")
    cell = block.cell
    unit, gap_x, gap_y = 16.55, 1.6, 3.6
    pitch_x, pitch_y = unit + gap_x, unit + gap_y
    pattern = ["ABBA", "BAAB", "BAAB", "ABBA"]
    block.half = 3 * pitch_x - gap_x / 2
    lines = {}
    for row in range(6):
        y0 = row * pitch_y
        for column in range(6):
            x0 = -block.half + column * pitch_x
            Device(block, "cmim", {"w": f"{unit}u", "l": f"{unit}u"}, x0, y0)

            # top plate down to a landing beside the bottom plate
            centre = x0 + unit / 2
            rect(cell, "tm1", centre - 0.82, y0 - 1.84, centre + 0.82, y0 + 1.0)
            rect(cell, "topvia1", centre - 0.21, y0 - 1.42, centre + 0.21, y0 - 1.0)
            rect(cell, "m5", centre - 0.31, y0 - 1.52, centre + 0.31, y0 - 0.9)
            if not (1 <= row <= 4 and 1 <= column <= 4):
                rect(cell, "m5", centre - 0.31, y0 - 0.9, centre + 0.31, y0)
                continue

            # c1 and c2 take turns row by row on the metal4 line under the plates below and above the landing,
            # so both see the same stubs and the same plate overlap
            net = "c1" if pattern[row - 1][column - 1] == "A" else "c2"
            landing = y0 - 1.21
            via(cell, "via4", centre, landing)
            line = y0 - gap_y - 0.5 if (net == "c1") == (row % 2 == 1) else y0 - 0.1
            rect(cell, "m4", centre - 0.1, landing, centre + 0.1, line)
            lines.setdefault((net, line), []).append(centre)
        rect(cell, "m5", -block.half - 0.6, y0 - 0.6, block.half + 0.6, y0 + unit + 0.6)

    # bottom plates joined at every column gap
    block.bottom, block.top = -2.2, 5 * pitch_y + unit + 0.6
    for column in range(7):
        x = min(max(-block.half + column * pitch_x - gap_x / 2, -block.half + 0.4), block.half - 0.4)
        rect(cell, "m5", x - 0.5, -0.6, x + 0.5, block.top)

    # metal3 trunks, leaving on metal4 at the bottom edge
    block.trunks = {"c1": -7.0, "c2": 7.0}
    for (net, line), places in lines.items():
        x = block.trunks[net]
        rect(cell, "m4", min(places + [x]) - 0.1, line - 0.1, max(places + [x]) + 0.1, line + 0.1)
        via(cell, "via3", x, line, "vh")
    high = max(line for _, line in lines)
    for net, x in block.trunks.items():
        rect(cell, "m3", x - 0.1, block.bottom, x + 0.1, high + 0.145)
        via(cell, "via3", x, block.bottom + 0.145, "vv")
        rect(cell, "m4", x - 0.1, block.bottom, x + 0.1, block.bottom + 0.29)
    return block


class Top:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.legs = []

    def place(self, block, x, y, mirror=False):
        turn = db.DTrans.M90 if mirror else db.DTrans.R0
        self.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(turn, db.DVector(snap(x), snap(y)))))

    def path(self, net, points, width=0.2, start=False, end=False):
        # horizontal legs on metal3, vertical on metal4, a via at every bend and at the ends asked for
        points = [(snap(x), snap(y)) for x, y in points]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            layer = "m3" if y0 == y1 else "m4"
            box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).enlarged(width / 2, width / 2)
            rect(self.cell, layer, box.left, box.bottom, box.right, box.top)
            self.legs.append((layer, box, net))
        for x, y in points[0 if start else 1:None if end else -1]:
            via(self.cell, "via3", x, y, "hv")

    def check(self):
        def space(first, second):
            wide = min(first.width(), first.height()) > 0.39 or min(second.width(), second.height()) > 0.39
            return 0.245 if wide else 0.215

        clashes = [(first[2], second[2], first[1]) for index, first in enumerate(self.legs) for second in self.legs[index + 1:]
                   if first[0] == second[0] and first[2] != second[2]
                   and first[1].enlarged(space(first[1], second[1]), space(first[1], second[1])).overlaps(second[1])]
        assert not clashes, clashes


def timing(output):
    cap, switch, latch, detector = capbank(), steer(), srlatch(), xdet()
    top = Top("cedtick_timing")

    # the array, the switches and the latch on the axis
    cap_y = -cap.bottom
    top.place(cap, 0.0, cap_y)
    switch_y = -1.5 - switch.top
    top.place(switch, 0.0, switch_y)
    latch_y = switch_y + switch.bottom - 1.5 - latch.top
    top.place(latch, 0.0, latch_y)
    for net, x in cap.trunks.items():
        top.path(net, [(x, cap_y + cap.bottom), (x, switch_y + switch.top)])
    for net, x in (("q", -2.5), ("qb", 2.5), ("pd", -1.2), ("rdy", 1.2), ("iout", 0.6)):
        top.path(net, [(x, latch_y + latch.top), (x, switch_y + switch.bottom)])

    # detectors beside the array as mirror images, with a column of metal4 for each port in the gap
    widths = {"vss": 1.0, "vdda": 1.0}
    place, column = -(cap.half + 0.6) - 1.0, {}
    for net in ["vss", "vref", "shield", "vbp", "pd", "rdy", "set_n", "c1", "vdda"]:
        width = widths.get(net, 0.2)
        column[net] = place - width / 2
        place -= width + 0.4
    detector_x = place - 1.0 - detector.right
    detector_y = -detector.bottom
    top.place(detector, detector_x, detector_y)
    top.place(detector, -detector_x, detector_y, mirror=True)

    # buses under the latch
    level, bus = latch_y + latch.bottom - 1.0, {}
    for net in ["vdda", "rdy", "pd", "vbp", "shield", "vref", "vss"]:
        width = widths.get(net, 0.2)
        bus[net] = level - width / 2
        level -= width + 0.4
    edge = level - 1.5

    for side in (-1, 1):
        def mirrored(points):
            return [(-side * x, y) for x, y in points]

        def exit_level(net):
            return detector_y + detector.exits[net]

        # detector ports
        right = detector_x + detector.right
        for net in ("vref", "vbp", "pd", "rdy", "vdda", "vss"):
            y = exit_level(net)
            top.path(net, mirrored([(right, y), (column[net], y), (column[net], bus[net])]), widths.get(net, 0.2), end=True)
        y = exit_level("inp")
        c = "c1" if side < 0 else "c2"
        target = switch_y + switch.level("bottom", c)
        top.path(c, mirrored([(right, y), (column["c1"], y), (column["c1"], target), (switch.left, target)]))
        y = exit_level("out_n")
        s = "set_n" if side < 0 else "clr_n"
        target = latch_y + latch.level("mid", s)
        top.path(s, mirrored([(right, y), (column["set_n"], y), (column["set_n"], target), (latch.left, target)]))

        # vref runs between two vss columns, and on its bus between the shield line and the vss bus
        high = exit_level("vref") + 1.0
        top.path("vss", mirrored([(column["shield"], high), (column["shield"], bus["shield"]), (column["shield"], bus["vss"])]),
                 end=True)
        landing = max(cap_y + 8.0, high)
        top.path("vss", mirrored([(column["vss"], landing), (column["vss"], exit_level("vss"))]), 1.0)
        x = -side * column["vss"]
        rect(top.cell, "m5", side * (cap.half + 0.6), cap_y + 6.0, x + side * 0.5, cap_y + 10.0)
        via(top.cell, "via4", x, cap_y + 8.0)

        # supply straps beside the switches and the latch
        for net, strap in (("vdda", 14.4), ("vss", 15.9)):
            channel = "top" if net == "vdda" else "bottom"
            upper = switch_y + switch.level(channel, net)
            lower = latch_y + latch.level(channel, net)
            top.path(net, mirrored([(switch.left, upper), (-strap, upper), (-strap, bus[net])]), 0.6, end=True)
            top.path(net, mirrored([(latch.left, lower), (-strap, lower)]), 0.6, end=True)

    # buses and pins on the bottom edge
    span = column["vdda"] - 0.5
    for net in bus:
        top.path("vss" if net == "shield" else net, [(span, bus[net]), (-span, bus[net])], widths.get(net, 0.2))
    for net, x in (("pd", -1.2), ("rdy", 1.2)):
        top.path(net, [(x, edge), (x, bus[net]), (x, latch_y + latch.bottom)])
    top.path("iout", [(0.6, edge), (0.6, latch_y + latch.bottom)])
    top.path("osc", [(-0.6, latch_y + latch.bottom), (-0.6, edge)])
    top.path("vref", [(0.0, bus["vref"]), (0.0, edge)], start=True)
    top.path("vbp", [(4.0, bus["vbp"]), (4.0, edge)], start=True)
    top.path("vss", [(-20.0, bus["vss"]), (-20.0, edge)], 1.0, start=True)
    top.path("vdda", [(20.0, bus["vdda"]), (20.0, edge)], 1.0, start=True)
    for net, x in (("vss", -20.0), ("vref", 0.0), ("pd", -1.2), ("osc", -0.6), ("iout", 0.6), ("rdy", 1.2), ("vbp", 4.0),
                   ("vdda", 20.0)):
        label(top.cell, "m4", x, edge + 0.2, net)
    top.check()
    layout.write(output)


if __name__ == "__main__":
    timing(sys.argv[1])
