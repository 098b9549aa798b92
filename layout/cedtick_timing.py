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

    def row(self, x, y, items, up, channels, gap=0.45):
        # items: devices, taps and extra space, left to right
        placed = []
        for item in items:
            if isinstance(item, float):
                x += item
                continue
            if item[0] in ("ntap1", "ptap1"):
                device = self.tap(item[0], x, y, item[1], up, channels[0])
            else:
                kind, w, l, ng, strips, gate, *at = item
                device = self.mos(kind, x, y, w, l, strips, gate, ng, up, channels, at[0] if at else None)
                placed.append(device)
            x = device.activ.right + gap
        return placed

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
    high = block.channel("mid", 0.9, 1, ["set_n/clr_n", "pd", "rdy", "rdy_n", "run", "q0", "qi", "q1", "qb1"]) + 0.9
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
    block.top = block.channel("top", top + 0.45, 1, ["q0", "q1", "q/qb", "osc", "qb1", "rdy_n", "run_p", "run", "qi", "vdda"],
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
    # a pmos row on vddh over a pmos row on vdda over the nmos row, every port leaving on the right
    block = Block("xdet")
    vddh = [("ntap1", "vddh"), 0.3,
            ("pmos", 12, 2, 6, ["vddh", "tail", "vddh", "tail", "vddh", "tail", "vddh"], "vbp"),
            ("pmos", 1, 1, 1, ["d1", "tail"], "inp"),
            ("pmos", 1, 1, 1, ["tail", "n1"], "vref"),
            ("pmos", 1, 1, 1, ["n1", "tail"], "vref"),
            ("pmos", 1, 1, 1, ["tail", "d1"], "inp"),
            ("pmos", 4, 2, 2, ["vddh", "p5", "vddh"], "vbp"),
            ("pmos", 0.5, 0.5, 1, ["p5", "n1"], "x2"),
            ("pmos", 8, 0.5, 4, ["vddh", "p3", "vddh", "p3", "vddh"], "vbp"),
            ("pmos", 0.3, 0.13, 1, ["p3", "a"], "x2"), 0.3,
            ("ntap1", "vddh")]
    vdda_thick = [("ntap1", "vdda"), 0.6,
                  ("pmosHV", 2, 0.45, 2, ["vddh", "vdda", "vddh"], "pd"),
                  ("pmosHV", 0.3, 0.45, 1, ["vdda", "rdy_n"], "rdy"),
                  ("pmosHV", 0.6, 0.45, 1, ["vdda", "run_p"], "pd"),
                  ("pmosHV", 0.6, 0.45, 1, ["run_p", "run"], "rdy_n"),
                  ("pmosHV", 0.3, 0.45, 1, ["vdda", "hold"], "run")]
    vdda_thin = [("pmos", 8, 0.5, 4, ["vdda", "p1", "vdda", "p1", "vdda"], "vbp"),
                 ("pmos", 0.5, 0.13, 1, ["p1", "x2"], "n1"),
                 ("pmos", 0.5, 0.13, 1, ["x2", "vdda"], "run"),
                 ("pmos", 0.15, 2, 1, ["vdda", "out_n"], "a"),
                 ("pmos", 0.15, 2, 1, ["out_n", "vdda"], "run"), 0.3,
                 ("ntap1", "vdda")]
    vss_thick = [("ptap1", "vss"), 2.5,
                 ("nmosHV", 0.3, 0.45, 1, ["rdy_n", "vss"], "rdy"),
                 ("nmosHV", 0.3, 0.45, 1, ["vss", "run"], "pd"),
                 ("nmosHV", 0.3, 0.45, 1, ["run", "vss"], "rdy_n"),
                 ("nmosHV", 0.3, 0.45, 1, ["vss", "hold"], "run")]
    vss_thin = [("nmos", 2, 0.13, 1, ["d1", "m10"], "d1"),
                ("nmos", 2, 0.13, 1, ["n1", "m20"], "d1"),
                ("nmos", 2, 0.13, 1, ["m10", "m11"], "d1"),
                ("nmos", 2, 0.13, 1, ["m20", "m21"], "d1"),
                ("nmos", 2, 0.13, 1, ["m11", "m12"], "d1"),
                ("nmos", 2, 0.13, 1, ["m21", "m22"], "d1"),
                ("nmos", 2, 0.13, 1, ["m12", "vss"], "d1"),
                ("nmos", 2, 0.13, 1, ["m22", "vss"], "d1"), 0.3,
                ("ptap1", "vss"), 0.3,
                ("nmos", 0.15, 0.13, 1, ["n1", "vss"], "hold"),
                ("nmos", 1, 0.13, 1, ["x2", "s2"], "tail"),
                ("nmos", 2, 0.13, 1, ["s2", "s3"], "n1"),
                ("nmos", 2, 0.13, 1, ["s3", "vss"], "run"),
                ("nmos", 0.15, 0.13, 1, ["a", "vss"], "x2"),
                ("nmos", 0.3, 0.13, 1, ["out_n", "n6"], "a"),
                ("nmos", 0.3, 0.13, 1, ["n6", "vss"], "run"), 0.3,
                ("ptap1", "vss")]

    # nmos row
    # the extra space ahead of the thick devices lines their gates up with the thick pmos gates of the same nets above.
    high = block.channel("lower", 0.9, 1, ["d1", "hold", "tail", "x2", "pd", "rdy", "rdy_n", "run", "n1", "a", "vbp"]) + 0.9
    thick = block.row(0.0, 0.0, vss_thick, True, ("bottom", "lower"))
    block.cover("thickox", thick)
    block.row(thick[-1].activ.right + 1.05, 0.0, vss_thin, True, ("bottom", "lower"))

    # pmos rows
    # each nwell stays under 3 um across, because the deck generates nBuLay in wider wells and the taps' own nBuLay notches it.
    thick = block.row(0.0, high, vdda_thick, False, ("upper", "lower"))
    block.cover("thickox", thick)
    thin = block.row(thick[-1].activ.right + 1.05, high, vdda_thin, False, ("upper", "lower"))
    block.cover("psd", thick + thin)
    block.cover("nwell", [device for device in block.devices if device.shift.y > high - 1])
    top = max(device.activ.top for device in thick + thin)
    high = block.channel("upper", top + 0.45, 1, ["vdda", "rdy_n", "run_p", "run", "hold", "p1", "out_n", "vddh", "x2", "vbp",
                                                   "vref", "inp"], {"vdda": 0.6}) + 0.9
    pmos = block.row(0.0, high, vddh, False, ("top", "upper"))
    block.cover("psd", pmos)
    block.cover("nwell", [device for device in block.devices if device.shift.y > high - 1])

    # wiring
    top = max(device.activ.top for device in pmos)
    block.top = block.channel("top", top + 0.45, 1, ["tail", "d1", "n1", "p5", "p3", "a", "vddh"], {"vddh": 0.6}) + 0.3
    bottom = min(device.activ.bottom for device in block.devices if device.shift.y < 0)
    block.bottom = block.channel("bottom", bottom - 0.45, -1, ["rdy_n", "run", "hold", "d1", "m10", "m20", "m11", "m21", "m12",
                                                                "m22", "n1", "x2", "s2", "s3", "a", "out_n", "n6", "vss"],
                                 {"vss": 0.6}) - 0.3
    block.left = -0.5
    block.right = max(device.activ.right for device in block.devices) + 0.8
    three = ("upper", "lower", "bottom")
    block.wire(feeds=[("vddh", 2.2, "top", "upper"), ("rdy_n", 3.0, *three), ("run", 6.0, *three), ("hold", 8.0, *three),
                      ("d1", 9.5, "top", "lower", "bottom"), ("vbp", 12.5, "upper", "lower"), ("n1", 16.0, "top", "lower", "bottom"),
                      ("out_n", 21.0, "upper", "bottom"), ("tail", 21.5, "top", "lower"), ("x2", 24.0, *three),
                      ("a", 26.0, "top", "lower", "bottom")],
               exits=[(net, channel, "right") for net, channel in (("inp", "upper"), ("vref", "upper"), ("vbp", "upper"),
                                                                   ("vdda", "upper"), ("pd", "lower"), ("rdy", "lower"),
                                                                   ("out_n", "bottom"), ("vss", "bottom"))],
               left=block.left, right=block.right)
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

        def exit_level(net, channel):
            return detector_y + detector.level(channel, net)

        # detector ports
        right = detector_x + detector.right
        for net, channel in (("vref", "upper"), ("vbp", "upper"), ("pd", "lower"), ("rdy", "lower"), ("vdda", "upper"),
                             ("vss", "bottom")):
            y = exit_level(net, channel)
            top.path(net, mirrored([(right, y), (column[net], y), (column[net], bus[net])]), widths.get(net, 0.2), end=True)
        y = exit_level("inp", "upper")
        c = "c1" if side < 0 else "c2"
        target = switch_y + switch.level("bottom", c)
        top.path(c, mirrored([(right, y), (column["c1"], y), (column["c1"], target), (switch.left, target)]))
        y = exit_level("out_n", "bottom")
        s = "set_n" if side < 0 else "clr_n"
        target = latch_y + latch.level("mid", s)
        top.path(s, mirrored([(right, y), (column["set_n"], y), (column["set_n"], target), (latch.left, target)]))

        # vref runs between two vss columns, and on its bus between the shield line and the vss bus
        high = exit_level("vref", "upper") + 1.0
        top.path("vss", mirrored([(column["shield"], high), (column["shield"], bus["shield"]), (column["shield"], bus["vss"])]),
                 end=True)
        landing = max(cap_y + 8.0, high)
        top.path("vss", mirrored([(column["vss"], landing), (column["vss"], exit_level("vss", "bottom"))]), 1.0)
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
