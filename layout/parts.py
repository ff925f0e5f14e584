import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and spacing
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

GRID = 0.005
SD = 0.29


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans or db.DCplxTrans()

    def moved(self, x, y, rotation=0, mirror=False):
        return Pen(self.cell, self.trans * db.DCplxTrans(1, rotation, mirror, x, y))

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.cell.layout().layer(*LAYERS[layer])).insert(shape.transformed(self.trans))

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.cell.layout().layer(*TEXT[layer])).insert(db.DText(text, snap(point.x), snap(point.y)))

    def region(self, layer, region):
        trans = db.ICplxTrans(self.trans, self.cell.layout().dbu)
        self.cell.shapes(self.cell.layout().layer(*LAYERS[layer])).insert(region.transformed(trans))

    # square cuts centred in the box, at least one
    def cuts(self, layer, x1, y1, x2, y2, space=None):
        size, space = CUTS[layer][0], space or CUTS[layer][1]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = x1 + math.floor((x2 - x1 - columns * pitch + space) / 2 / GRID + 1e-6) * GRID
        bottom = y1 + math.floor((y2 - y1 - rows * pitch + space) / 2 / GRID + 1e-6) * GRID
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + columns * pitch - space, bottom + rows * pitch - space


def via1(pen, x, y, width=0.32, height=0.32):
    pen.box("met1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    pen.box("met2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    across, up = min(0.085, (width - 0.15) / 2), min(0.085, (height - 0.15) / 2)
    pen.cuts("via", x - width / 2 + across, y - height / 2 + up, x + width / 2 - across, y + height / 2 - up)


def via2(pen, x1, y1, x2, y2):
    pen.box("met2", x1, y1, x2, y2)
    pen.box("met3", x1, y1, x2, y2)
    pen.cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)


def via3(pen, x1, y1, x2, y2):
    pen.box("met3", x1, y1, x2, y2)
    pen.box("met4", x1, y1, x2, y2)
    pen.cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)


def tap(pen, x1, y1, x2, y2, implant):
    pen.box("tap", x1, y1, x2, y2)
    pen.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    pen.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    pen.box("li", x1, y1, x2, y2)
    pen.cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    pen.box("met1", x1, y1, x2, y2)


def sd_column(pen, x, w):
    count = int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    low = snap((w - count * 0.34 + 0.17) / 2)
    for i in range(count):
        pen.box("licon", x - 0.085, low + i * 0.34, x + 0.085, low + i * 0.34 + 0.17)
    high = low + count * 0.34 - 0.17
    bottom, top = min(low - 0.08, 0), max(high + 0.08, w)
    pen.box("li", x - 0.085, bottom, x + 0.085, top)
    cut_bottom, _, _, cut_top = pen.cuts("mcon", x - 0.085, bottom, x + 0.085, top)
    bottom, top = min(bottom, cut_bottom - 0.06), max(top, cut_top + 0.06)
    pen.box("met1", x - 0.13, bottom, x + 0.13, top)
    return x - 0.13, bottom, x + 0.13, top


# diffusion from (0, 0) and the fingers' gates joined by a poly bar above it; returns the met1 boxes of the
# source and drain columns, left to right, and of the gate bar
def mos(pen, w, l, fingers=1, kind="nfet"):
    pitch = l + SD
    length = SD + fingers * pitch
    pen.box("diff", 0, 0, length, w)
    columns = [sd_column(pen, SD / 2 + i * pitch, w) for i in range(fingers + 1)]
    for i in range(fingers):
        pen.box("poly", SD + i * pitch, -0.13, SD + i * pitch + l, w + 0.2)

    # gate bar
    left, right = SD, SD + fingers * pitch - SD
    if right - left < 0.33:
        middle = (left + right) / 2
        left, right = middle - 0.165, middle + 0.165
    # a pfet's poly contact keeps 0.235 from its diffusion
    lift = 0.11 if kind == "nfet" else 0.155
    bottom, top = w + lift, w + lift + 0.33
    pen.box("poly", left, bottom, right, top)
    first, _, last, _ = pen.cuts("licon", left + 0.08, bottom + 0.08, right - 0.08, top - 0.08)
    pen.box("npc", first - 0.1, bottom + 0.08 - 0.1, last + 0.1, top - 0.08 + 0.1)
    pen.box("li", first - 0.08, bottom + 0.08, last + 0.08, top - 0.08)
    first, _, last, _ = pen.cuts("mcon", first - 0.08, bottom + 0.08, last + 0.08, top - 0.08)
    middle = (first + last) / 2
    half = max((last - first) / 2 + 0.06, 0.185)
    gate = (middle - half, bottom + 0.05, middle + half, top - 0.05)
    pen.box("met1", *gate)

    if kind == "nfet":
        pen.box("nsdm", -0.125, -0.125, length + 0.125, w + 0.125)
    else:
        pen.box("psdm", -0.125, -0.125, length + 0.125, w + 0.125)
    if kind == "pfet_lvt":
        pen.box("lvtn", SD - 0.18, -0.18, length - SD + 0.18, w + 0.18)
    return columns, gate


def tail_bias(layout):
    cell = layout.create_cell("tail_bias")
    pen = Pen(cell)
    columns, gate = mos(pen, 5, 2, fingers=4)
    for x1, y1, x2, y2 in columns[1::2]:
        pen.box("met1", x1, y1, x2, gate[3])
    pen.box("met1", columns[0][0], gate[1], columns[-1][2], gate[3])

    # vss rail, a tap under the sources
    rail = (-0.3, -0.81, columns[-1][2] + 0.3, -0.4)
    tap(pen, *rail, "psdm")
    for x1, y1, x2, y2 in columns[0::2]:
        pen.box("met1", x1, rail[1], x2, y2)
    pen.label("met1", "itune", (columns[0][0] + columns[-1][2]) / 2, (gate[1] + gate[3]) / 2)
    pen.label("met1", "vss", (rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)
    return cell


def clamps(layout):
    cell = layout.create_cell("clamps")
    pen = Pen(cell)
    tracks = {"vcm": -1.0, "z": -1.6, "p": -2.2}
    devices = [("z", "vcm"), ("vcm", "z"), ("p", "vcm"), ("vcm", "p")]
    pitch = 4.0
    for i, (source, drain) in enumerate(devices):
        part = pen.moved(i * pitch, 0)
        (s, d), gate = mos(part, 2, 1, kind="pfet_lvt")
        part.box("met1", gate[0], gate[1], d[2], gate[3])
        part.box("met1", d[0], d[1], d[2], gate[3])

        # well tap joined to the source
        tap(part, -0.75, 0, -0.34, 2, "nsdm")
        part.box("met1", -0.75, 0, s[2], 2)
        part.box("nwell", -0.93, -0.31, 1.76, gate[3] + 0.23)

        for column, net in ((s, source), (d, drain)):
            x = (column[0] + column[2]) / 2
            part.box("met1", column[0], tracks[net], column[2], column[1])
            via1(part, x, tracks[net], 0.26, 0.32)
    right = (len(devices) - 1) * pitch + 1.75
    for net, y in tracks.items():
        pen.box("met2", -0.93, y - 0.16, right, y + 0.16)
        pen.label("met2", net, -0.7, y)
    return cell


def half_swing(layout):
    cell = layout.create_cell("half_swing")
    pen = Pen(cell)
    pitch = 1.5
    gate_x = SD + 0.075
    n_tracks = {"en": -0.9, "enb": -1.5}
    p_tracks = {"en": 4.4, "enb": 5.0}
    middle = {"enb": 1.0, "in_half": 1.6}
    gates = [("en", "en"), ("enb", "en"), ("en", "enb")]
    for i, (n_gate, p_gate) in enumerate(gates):
        x = i * pitch
        n_columns, n_pad = mos(pen.moved(x, 0.42, mirror=True), 0.42, 0.15)
        p_columns, p_pad = mos(pen.moved(x, 2.6), 0.84, 0.15, kind="pfet")

        # gate stubs to their tracks
        y = n_tracks[n_gate]
        pen.box("met1", x + n_pad[0], y, x + n_pad[2], -n_pad[1] + 0.42)
        via1(pen, x + gate_x, y)
        y = p_tracks[p_gate]
        pen.box("met1", x + p_pad[0], p_pad[1] + 2.6, x + p_pad[2], y)
        via1(pen, x + gate_x, y)

        # drains and sources straight up to the pfet
        for column in (0, 1) if i else (1,):
            x1, x2 = x + n_columns[column][0], x + n_columns[column][2]
            pen.box("met1", x1, 0, x2, 3.44)
        if i:
            via1(pen, x + SD / 2 + 0.44, middle["in_half"], 0.26, 0.32)
    via1(pen, SD / 2 + 0.44, middle["enb"], 0.26, 0.32)

    # supplies of the inverter
    tap(pen, -0.8, -2.41, 2 * pitch + 1.5, -2.0, "psdm")
    pen.box("met1", -0.63, -2.0, -0.37, 0.42)
    pen.box("met1", -0.63, 0, 0.275, 0.42)
    tap(pen, -0.8, 5.5, 2 * pitch + 1.5, 5.91, "nsdm")
    pen.box("met1", -0.63, 2.6, -0.37, 5.5)
    pen.box("met1", -0.63, 2.6, 0.275, 3.44)
    pen.box("nwell", -0.98, 2.42, 2 * pitch + 1.68, 6.09)

    # en and enb across the rows
    left, right = -1.2, 2 * pitch + 1.2
    pen.box("met1", left - 0.13, n_tracks["en"], left + 0.13, p_tracks["en"])
    via1(pen, left, n_tracks["en"])
    via1(pen, left, p_tracks["en"])
    pen.box("met1", right - 0.13, n_tracks["enb"], right + 0.13, p_tracks["enb"])
    for y in (n_tracks["enb"], middle["enb"], p_tracks["enb"]):
        via1(pen, right, y)
    pen.box("met2", left - 0.16, n_tracks["en"] - 0.16, 2 * pitch + gate_x + 0.16, n_tracks["en"] + 0.16)
    pen.box("met2", pitch + gate_x - 0.16, n_tracks["enb"] - 0.16, right + 0.16, n_tracks["enb"] + 0.16)
    pen.box("met2", left - 0.16, p_tracks["en"] - 0.16, pitch + gate_x + 0.16, p_tracks["en"] + 0.16)
    pen.box("met2", 2 * pitch + gate_x - 0.16, p_tracks["enb"] - 0.16, right + 0.16, p_tracks["enb"] + 0.16)
    pen.box("met2", 0.44, middle["enb"] - 0.16, right + 0.16, middle["enb"] + 0.16)
    pen.box("met2", pitch + 0.44, middle["in_half"] - 0.16, 2 * pitch + 0.89, middle["in_half"] + 0.16)

    pen.label("met1", "vss", 1.5, -2.2)
    pen.label("met1", "vdd", 1.5, 5.7)
    pen.label("met1", "en", left, 1.8)
    pen.label("met1", "in", pitch + SD / 2, 2.2)
    pen.label("met1", "vcm", 2 * pitch + SD / 2, 2.2)
    pen.label("met2", "in_half", 2 * pitch + 0.6, middle["in_half"])
    return cell


UNIT = 23.75
GAP = 2.4
STEP = UNIT + GAP
MARGIN = 1.3

# inner array, column and row from the lower left: trim units and the gap that takes their bottom plate down;
# the rest of the inner places are base units
TRIM = {
    (1, 0): ("b2", "left"), (1, 3): ("b2", "left"), (3, 0): ("b2", "right"), (3, 3): ("b2", "right"),
    (1, 2): ("b1", "right"), (3, 1): ("b1", "left"), (2, 1): ("b0", "right"),
}
SPARE = (2, 2)


def dbu_box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


# side adds a via3 strap that ties the top plate to the met3 below
def mim_plates(pen, x, y, side=None):
    pen.box("capm", x, y, x + UNIT, y + UNIT)
    pen.box("met4", x + 0.195, y + 0.195, x + UNIT - 0.195, y + UNIT - 0.195)

    # top plate vias on a 0.8 pitch, a quarter of the kit generator's count, to keep the file and the checks small
    pen.cuts("via3", x + 0.4, y + 0.4, x + UNIT - 0.4, y + UNIT - 0.4, space=0.6)
    inner, outer = 0.3, 1.1
    strap = {
        "left": (x - outer, y + 0.195, x - inner, y + UNIT - 0.195),
        "right": (x + UNIT + inner, y + 0.195, x + UNIT + outer, y + UNIT - 0.195),
        "bottom": (x + 0.195, y - outer, x + UNIT - 0.195, y - inner),
        "top": (x + 0.195, y + UNIT + inner, x + UNIT - 0.195, y + UNIT + outer),
    }.get(side)
    if strap:
        via3(pen, *strap)
        pen.box("met4", min(strap[0], x + 0.195), min(strap[1], y + 0.195),
                max(strap[2], x + UNIT - 0.195), max(strap[3], y + UNIT - 0.195))


def switch(pen, x, gate_net, t_tracks):
    top = -4.5
    (source, drain), pad = mos(pen.moved(x, top, mirror=True), 1, 0.15)
    pen.box("met1", x + source[0], top, x + source[2], -4.2)
    gate_x = x + (pad[0] + pad[2]) / 2
    pen.box("met1", x + pad[0], top - pad[3], x + pad[2], -6.3)
    via1(pen, gate_x, -6.3)
    pen.box("met2", gate_x - 0.16, t_tracks[gate_net], gate_x + 0.16, -6.3)
    via1(pen, gate_x, t_tracks[gate_net])
    drain_x = x + (drain[0] + drain[2]) / 2
    via1(pen, drain_x, top - 0.5, 0.26, 0.32)
    return drain_x


def cbank(layout):
    cell = layout.create_cell("cbank")
    pen = Pen(cell)
    columns, rows = 7, 6
    width, height = (columns - 1) * STEP + UNIT, (rows - 1) * STEP + UNIT
    plane = db.Region(dbu_box(-MARGIN, -MARGIN, width + MARGIN, height + MARGIN))
    islands = db.Region()
    active = set()
    for c in range(columns):
        for r in range(rows):
            x, y = c * STEP, r * STEP
            inner = (c - 1, r - 1)
            if 1 <= c < columns - 1 and 1 <= r < rows - 1 and inner != SPARE:
                active.add((c, r))
                mim_plates(pen, x, y)
                # trim plates sit in holes of the vss plane: Magic wants 1.34 from a capm to unrelated met3,
                # the kit deck 1.2 between bottom plates
                if inner in TRIM:
                    plane -= db.Region(dbu_box(x - 1.6, y - 1.6, x + UNIT + 1.6, y + UNIT + 1.6))
                    islands += db.Region(dbu_box(x - 0.6, y - 0.6, x + UNIT + 0.6, y + UNIT + 0.6))
                continue

            # dummies with both plates on vss, which LVS drops as shorted devices
            side = "left" if c == 0 else "right" if c == columns - 1 else "bottom" if r == 0 else "top"
            mim_plates(pen, x, y, side)
    pen.region("met3", plane)
    pen.region("met3", islands)

    # top plates joined
    for c, r in active:
        x, y = c * STEP, r * STEP
        if (c + 1, r) in active:
            pen.box("met4", x + UNIT - 0.5, y + UNIT / 2 - 1, x + STEP + 0.5, y + UNIT / 2 + 1)
        if (c, r + 1) in active:
            pen.box("met4", x + UNIT / 2 - 1, y + UNIT - 0.5, x + UNIT / 2 + 1, y + STEP + 0.5)
    exit_y = 2 * STEP + UNIT + GAP / 2
    pen.box("met4", -MARGIN, exit_y - 0.5, STEP + UNIT / 2 + 1, exit_y + 0.5)
    pen.label("met4", "top", -MARGIN + 0.5, exit_y)

    # trim bottom plates down to met2 lines in the column gaps
    lines = {}
    for (i, j), (net, side) in TRIM.items():
        x, y = (i + 1) * STEP, (j + 1) * STEP
        gap = i if side == "left" else i + 1
        offset = {"b0": 0.75, "b1": 1.65}[net] if gap == 3 else 1.2
        line_x = gap * STEP + UNIT + offset
        lines[(gap, net)] = line_x
        if side == "left":
            via2(pen, x + 0.3, y - 0.57, x + 1.3, y - 0.17)
            pen.box("met2", line_x - 0.25, y - 0.57, x + 1.3, y - 0.17)
        else:
            via2(pen, x + UNIT - 1.3, y - 0.57, x + UNIT - 0.3, y - 0.17)
            pen.box("met2", x + UNIT - 1.3, y - 0.57, line_x + 0.25, y - 0.17)
        pen.box("met2", line_x - 0.25, -3.36, line_x + 0.25, y - 0.17)

    # joins of the split bits
    joins = {"b2": -2.0, "b1": -2.6}
    for net, y in joins.items():
        positions = sorted(x for (gap, name), x in lines.items() if name == net)
        pen.box("met1", positions[0] - 0.16, y - 0.16, positions[-1] + 0.16, y + 0.16)
        for x in positions:
            via1(pen, x, y, 0.5, 0.32)

    # switches, each beside its line, drains fed from a met2 spread
    t_tracks = {"t0": -7.0, "t1": -7.6, "t2": -8.2}
    places = []
    for (gap, net), x in sorted(lines.items(), key=lambda item: item[1]):
        offsets = (-2.0, 0.5) if net == "b2" else (0.5,) if (gap, net) == (3, "b1") else (-2.0,)
        places += [(x + offset, x, net) for offset in offsets]
    for origin, line_x, net in places:
        drain_x = switch(pen, origin, "t" + net[1], t_tracks)
        pen.box("met2", min(drain_x, line_x) - 0.16, -3.36, max(drain_x, line_x) + 0.16, -3.04)
        pen.box("met2", drain_x - 0.13, -5.0, drain_x + 0.13, -3.04)

    # vss: tap rail under the array, joined to the met3 plane in the outer column gaps
    left, right = places[0][0] - 1.0, places[-1][0] + 1.8
    tap(pen, min(left, UNIT), -4.2, max(right, 5 * STEP + UNIT + GAP), -3.79, "psdm")
    for gap in (0, 5):
        x = gap * STEP + UNIT + GAP / 2
        via2(pen, x - 0.4, -1.2, x + 0.4, -0.3)
        pen.box("met2", x - 0.4, -4.2, x + 0.4, -0.3)
        via1(pen, x, -4.0, 0.8, 0.41)
    pen.label("met1", "vss", UNIT + GAP / 2, -4.0)
    for net, y in t_tracks.items():
        pen.box("met1", left, y - 0.16, right, y + 0.16)
        pen.label("met1", net, left + 0.3, y)
    return cell


PARTS = {"tail_bias": tail_bias, "clamps": clamps, "half_swing": half_swing, "cbank": cbank}


def main(folder, names):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name in names or PARTS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = PARTS[name](layout)
        layout.write(str(Path(folder) / f"{cell.name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
