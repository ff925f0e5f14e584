import math
import os

import klayout.db as db

GRID = 0.005

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "dnwell": (64, 18),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and spacing
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

# device sizes
SD = 0.29
ROW_SD = 0.3
TAP = 0.41
DIFF_TAP_GAP = 0.3
STRAP = 0.29
FINGER_MAX = 10.0
RES_W = 0.35
RES_PITCH = 0.56
RES_HEAD = 2.08
RA_UNIT = 70.0
DIODE_W = 5.0
DIODE_L = 2.0
MIM_INSET = 0.195
TOP_STRAP = 0.5

# ota group routing
TRACK_PITCH = 0.6
TRACK_W = 0.3
CHANNEL_MARGIN = 1.0
SIDE_GAP = 2.0
MIM_GAP = 2.5
ARC_GAP = 0.5

# core floorplan
PART_GAP = 8.0
ROW_TOP = -3.0
STRIP_Y = -2.2
BUS_Y = 1.0
BUS_PITCH = 1.2
BUS_W = 0.5
BUS_NETS = ["z", "vcm", "p", "vss", "in", "in_half", "itune", "vdd"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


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


def dbu_box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


# contacts and vias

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


# licon, li, mcon and a met1 strap up a diffusion from y1 to y2; returns the strap
def contact_column(pen, x, y1, y2, strap=0.26):
    count = int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    low = snap(y1 + (y2 - y1 - count * 0.34 + 0.17) / 2)
    for i in range(count):
        pen.box("licon", x - 0.085, low + i * 0.34, x + 0.085, low + i * 0.34 + 0.17)
    high = low + count * 0.34 - 0.17
    bottom, top = min(low - 0.08, y1), max(high + 0.08, y2)
    pen.box("li", x - 0.085, bottom, x + 0.085, top)
    cut_bottom, _, _, cut_top = pen.cuts("mcon", x - 0.085, bottom, x + 0.085, top)
    bottom, top = min(bottom, cut_bottom - 0.06), max(top, cut_top + 0.06)
    pen.box("met1", x - strap / 2, bottom, x + strap / 2, top)
    return x - strap / 2, bottom, x + strap / 2, top


# returns the height of the top plate's strap
def mim(pen, x, y, width, length):
    pen.box("capm", x, y, x + width, y + length)
    # the top plate is tied by one met4 strap over a row of via3 across its middle. Magic does not let the plate
    # shield met4 from the met3 below, so met4 over the whole plate would extract as 84 aF/um2 beside the device.
    middle = snap(y + length / 2)
    pen.box("met4", x + MIM_INSET, middle - TOP_STRAP / 2, x + width - MIM_INSET, middle + TOP_STRAP / 2)
    pen.cuts("via3", x + 0.4, middle - 0.1, x + width - 0.4, middle + 0.1, space=0.6)
    return middle


# devices

class Pin:
    def __init__(self, net, x, y, side):
        self.net = net
        self.x = snap(x)
        self.y = snap(y)
        self.side = side


# diffusion from (0, 0) and the fingers' gates joined by a poly bar above it; returns the met1 boxes of the
# source and drain columns, left to right, and of the gate bar
def mos(pen, w, l, fingers=1, kind="nfet"):
    pitch = l + SD
    length = SD + fingers * pitch
    pen.box("diff", 0, 0, length, w)
    columns = [contact_column(pen, SD / 2 + i * pitch, 0, w) for i in range(fingers + 1)]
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


def fingers(width, single_below=1.0):
    if width < single_below:
        return 1, snap(width)
    count = 2 * math.ceil(width / (2 * FINGER_MAX))
    return count, snap(width / count)


# row device: a body tap at each end, the gate strap right of the right tap, every terminal a pin up
def row_mos(pen, x0, polarity, wf, length, nf, drain, gate, source, body, lvt=False, pins=None):
    sd = ROW_SD
    tap_left = x0
    diff_left = tap_left + TAP + DIFF_TAP_GAP
    diff_right = diff_left + nf * length + (nf + 1) * sd
    tap_right = diff_right + DIFF_TAP_GAP
    gate_x = tap_right + TAP + 0.3
    right = gate_x + STRAP / 2
    diff_implant, tap_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")

    pen.box("diff", diff_left, 0, diff_right, wf)
    pen.box(diff_implant, diff_left - DIFF_TAP_GAP / 2, -0.125, diff_right + DIFF_TAP_GAP / 2, wf + 0.125)
    if lvt:
        pen.box("lvtn", diff_left - 0.18, -0.18, diff_right + 0.18, wf + 0.18)
    for tap_x in (tap_left, tap_right):
        pen.box("tap", tap_x, 0, tap_x + TAP, wf)
        pen.box(tap_implant, tap_x - 0.125 if tap_x == tap_left else tap_x - DIFF_TAP_GAP / 2, -0.125,
                tap_x + TAP + DIFF_TAP_GAP / 2 if tap_x == tap_left else tap_x + TAP + 0.125, wf + 0.125)
        top = contact_column(pen, tap_x + TAP / 2, 0, wf, STRAP)[3]
        pins.append(Pin(body, tap_x + TAP / 2, top, "up"))

    x = diff_left
    for finger in range(nf + 1):
        net = source if finger % 2 == 0 else drain
        top = contact_column(pen, x + sd / 2, 0, wf, STRAP)[3]
        pins.append(Pin(net, x + sd / 2, top, "up"))
        x += sd + length

    # poly contacts 0.25 above the diffusion: 0.235 to p+ diffusion is the rule
    bar_low = wf + 0.14
    bar_high = wf + 0.51
    first_gate = diff_left + sd
    last_gate = diff_left + sd + (nf - 1) * (sd + length)
    for finger in range(nf):
        gx = first_gate + finger * (sd + length)
        pen.box("poly", gx, -0.13, gx + length, bar_high)
        pen.box("licon", gx + length / 2 - 0.085, wf + 0.25, gx + length / 2 + 0.085, wf + 0.42)
    pen.box("poly", first_gate, bar_low, last_gate + length, bar_high)
    pen.box("npc", first_gate - 0.1, wf + 0.15, last_gate + length + 0.1, wf + 0.52)
    pen.box("li", first_gate + length / 2 - 0.165, wf + 0.25, gate_x + 0.165, wf + 0.42)
    pen.box("mcon", gate_x - 0.085, wf + 0.25, gate_x + 0.085, wf + 0.42)
    pen.box("met1", gate_x - STRAP / 2, wf + 0.19, gate_x + STRAP / 2, wf + 0.48)
    pins.append(Pin(gate, gate_x, wf + 0.48, "up"))
    return {"tap_left": tap_left, "tap_right": tap_right + TAP, "right": right, "top": bar_high}


def resistor_chain(pen, x0, segments, length, end_a, end_b, pins):
    # meander; with an odd count the last end is at the bottom
    for index in range(segments):
        x = x0 + index * RES_PITCH
        pen.box("poly", x - RES_W / 2, -RES_HEAD, x + RES_W / 2, length + RES_HEAD)
        pen.box("polyres", x - RES_W / 2, 0, x + RES_W / 2, length)
        pen.box("psdm", x - 0.285, -RES_HEAD - 0.11, x + 0.285, length + RES_HEAD + 0.11)
        pen.box("npc", x - 0.3, -RES_HEAD - 0.095, x + 0.3, length + RES_HEAD + 0.095)
        pen.box("rpm", x - 0.635, -RES_HEAD - 0.2, x + 0.635, length + RES_HEAD + 0.2)
        for y in (-2.0, length):
            pen.box("licon", x - 0.095, y, x + 0.095, y + 2.0)
            pen.box("li", x - 0.175, y - 0.08, x + 0.175, y + 2.08)
    for index in range(segments - 1):
        x = x0 + index * RES_PITCH
        y = -2.08 if index % 2 == 0 else length
        pen.box("li", x - 0.175, y, x + RES_PITCH + 0.175, y + 2.16)
    last = x0 + (segments - 1) * RES_PITCH
    ends = [(x0, True, end_a), (last, segments % 2 == 0, end_b)]
    for x, at_top, net in ends:
        y = length if at_top else -2.0
        pen.cuts("mcon", x - 0.085, y, x + 0.085, y + 2.0)
        pen.box("met1", x - STRAP / 2, y - 0.055, x + STRAP / 2, y + 2.055)
        pins.append(Pin(net, x, y + 2.055 if at_top else y - 0.055, "up" if at_top else "down"))
    return last + RES_PITCH


# ota group

class Member:
    def __init__(self, name, scale, tail=None):
        self.name = name
        self.scale = scale
        self.tail = tail

    def net(self, node):
        return f"{self.name}_{node}"


def pair_row(pen, members, scale, pins):
    # p-wells as A1 B1 B2 A2, dummies at the ends
    nf, wf = fingers(120 * scale)
    order = [(None, None)]
    order += [(member, "1") for member in members]
    order += [(member, "2") for member in reversed(members)]
    order += [(None, None)]
    holes = []
    x = 0.0
    for member, side in order:
        left = x + 0.2
        if member is None:
            # every terminal on vss, so LVS drops it
            info = row_mos(pen, left, "n", wf, 0.75, 1, "vss", "vss", "vss", "vss", lvt=True, pins=pins)
        else:
            drain = member.net("d1") if side == "1" else member.net("out")
            gate = member.net("inp") if side == "1" else member.net("inn")
            source = member.net("s" + side)
            info = row_mos(pen, left, "n", wf, 0.75, nf, drain, gate, source, source, lvt=True, pins=pins)
        hole = (x, -0.4, info["tap_right"] + 0.2, wf + 0.4)
        holes.append(hole)
        x = hole[2] + 1.3
    left = holes[0][0] - 1.03
    right = holes[-1][2] + 2.0
    bottom = -0.4 - 1.03
    top = wf + 0.4 + 1.03
    pen.box("dnwell", left, bottom, right, top)
    well = db.Region(dbu_box(left - 0.4, bottom - 0.4, right + 0.4, top + 0.4))
    for hole in holes:
        well -= db.Region(dbu_box(*hole))
    pen.region("nwell", well)
    tap_x = holes[-1][2] + 0.9
    pen.box("tap", tap_x - TAP / 2, 0, tap_x + TAP / 2, wf)
    pen.box("nsdm", tap_x - TAP / 2 - 0.125, -0.125, tap_x + TAP / 2 + 0.125, wf + 0.125)
    top_strap = contact_column(pen, tap_x, 0, wf, STRAP)[3]
    pins.append(Pin("vdd", tap_x, top_strap, "up"))
    return right + 0.4


def arcs(pen, links, y, direction):
    # links in a mirrored order nest, so each side takes one metal with the outer links higher
    depth = {}
    for a, b in sorted(links, key=lambda link: link[1] - link[0]):
        inner = [depth[other] for other in depth if a < other[0] and other[1] < b]
        depth[(a, b)] = 1 + max(inner, default=-1)
    for (a, b), level in depth.items():
        far = y + direction * (ARC_GAP + TRACK_W / 2 + level * TRACK_PITCH)
        for x in (a, b):
            pen.box("met1", x - STRAP / 2, y, x + STRAP / 2, far + direction * TRACK_W / 2)
        pen.box("met1", a - STRAP / 2, far - TRACK_W / 2, b + STRAP / 2, far + TRACK_W / 2)
    return [span for span in depth]


def resistor_row(pen, members, scale, pins):
    # ra halves unit by unit as A1 B1 B2 A2 A2 B2 B1 A1 ..., so each half's centroid is the row's centre
    units = max(1, round(1 / scale))
    mirror_total = 110 / scale
    mirror_segments = max(2, 2 * math.ceil(mirror_total / (2 * RA_UNIT)))
    mirror_length = snap(mirror_total / mirror_segments)
    x = resistor_chain(pen, 0.0, 2, RA_UNIT, "vss", "vss", pins)
    halves = [(member, "1") for member in members] + [(member, "2") for member in reversed(members)]
    if units == 1:
        for member, side in halves:
            x = resistor_chain(pen, x, 1, RA_UNIT, member.net("s" + side), member.net("tail"), pins)
    else:
        places = {half: [] for half in halves}
        for turn in range(units):
            for half in (halves if turn % 2 == 0 else halves[::-1]):
                places[half].append(x)
                x = resistor_chain(pen, x, 1, RA_UNIT, None, None, [])
        top_links, bottom_links = [], []
        for (member, side), xs in places.items():
            for index in range(units - 1):
                (top_links if index % 2 == 0 else bottom_links).append((xs[index], xs[index + 1]))
            pins.append(Pin(member.net("s" + side), xs[0], -2.055, "down"))
            last_on_top = units % 2 == 1
            pins.append(Pin(member.net("tail"), xs[-1], RA_UNIT + 2.055 if last_on_top else -2.055,
                            "up" if last_on_top else "down"))
        spans = {"up": arcs(pen, top_links, RA_UNIT + 2.055, 1), "down": arcs(pen, bottom_links, -2.055, -1)}
        for pin in pins:
            if any(a < pin.x < b for a, b in spans[pin.side]):
                raise ValueError(f"{pin.net} ends under a link")
    x = resistor_chain(pen, x, 2, RA_UNIT, "vss", "vss", pins)
    for member, side in halves:
        x = resistor_chain(pen, x, mirror_segments, mirror_length, "vdd", member.net("ps" + side), pins)
    return x


def tail_row(pen, members, scale, pins):
    # scaled tails in fingers of the bias diode, so each mirrors it by count; sized tails as drawn in the schematic
    x = 0.0
    for member in members:
        if member.tail:
            nf, (wf, length) = 1, member.tail
        else:
            nf, wf, length = round(40 * scale / DIODE_W), DIODE_W, DIODE_L
        info = row_mos(pen, x, "n", wf, length, nf, member.net("tail"), "nbias", "vss", "vss", pins=pins)
        x = info["right"] + 0.6
    return x


def mirror_row(pen, members, scale, pins):
    # one n-well per mirror half
    nf_main, wf_main = fingers(16 * scale)
    nf_cascode, wf_cascode = fingers(64 * scale)
    x = 0.0
    for member in members:
        d1 = member.net("d1")
        for side, output in (("1", d1), ("2", member.net("out"))):
            ps = member.net("ps" + side)
            middle = member.net("m" + side)
            left = x + 0.3
            first = row_mos(pen, left, "p", wf_main, 1.0, nf_main, middle, d1, ps, ps, lvt=True, pins=pins)
            second = row_mos(pen, first["right"] + 0.6, "p", wf_cascode, 0.5, nf_cascode, output, d1, middle, ps,
                             lvt=True, pins=pins)
            high = max(wf_main, wf_cascode)
            pen.box("nwell", x, -0.3, second["tap_right"] + 0.3, high + 0.3)
            x = second["tap_right"] + 0.3 + 1.4
    return x


def place(parent, child, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def beside(layout, name, parts, gap=2.0):
    # tops aligned
    cell = layout.create_cell(name)
    top = max(part[0].cell.dbbox().top for part in parts)
    pins = []
    x = 0.0
    for part, part_pins, width in parts:
        dy = snap(top - part.cell.dbbox().top)
        place(cell, part.cell, x, dy)
        pins += [Pin(pin.net, pin.x + x, pin.y + dy, pin.side) for pin in part_pins]
        x = snap(x + width + gap)
    return Pen(cell), pins, x - gap


def ota_group(target, name, members):
    # smaller of two floorplans
    options = []
    for folded in (False, True):
        layout = db.Layout()
        layout.dbu = 0.001
        cell, ports = draw_group(layout, name, members, folded)
        options.append((cell.dbbox().width() * cell.dbbox().height(), layout, cell, ports))
    _, _, cell, ports = min(options, key=lambda option: option[0])
    copy = target.create_cell(name)
    copy.copy_tree(cell)
    return copy, ports


def draw_group(layout, name, members, folded):
    # folded puts the tails and mirrors beside the resistors
    scale = members[0].scale
    rows = []
    for builder in (pair_row, resistor_row, tail_row, mirror_row):
        pen = Pen(layout.create_cell(f"{name}_{builder.__name__}"))
        pins = []
        width = builder(pen, members, scale, pins)
        rows.append((pen, pins, width))
    if folded:
        rows = [rows[0], beside(layout, f"{name}_band", rows[1:])]

    top_cell = Pen(layout.create_cell(name))
    ports = ["vdd", "vss", "nbias"]
    for member in members:
        ports += [member.net("inp"), member.net("inn"), member.net("out")]

    # channel plan: the channel above row k holds its up pins and the down pins of row k+1
    channels = []
    for index in range(len(rows)):
        up = sorted({pin.net for pin in rows[index][1] if pin.side == "up"})
        down = sorted({pin.net for pin in rows[index + 1][1] if pin.side == "down"}) if index + 1 < len(rows) else []
        channels.append((up, down))

    # rows stacked with their channels
    final_offsets = []
    tracks = []
    cursor = None
    for index, (pen, pins, width) in enumerate(rows):
        box = pen.cell.dbbox()
        if index == 0:
            row_y = -box.bottom
        else:
            row_y = cursor - box.bottom
        final_offsets.append(row_y)
        up, next_down = channels[index]
        level = row_y + box.top + CHANNEL_MARGIN
        track_y = {}
        for net in up:
            track_y[(net, "up")] = level
            level += TRACK_PITCH
        for net in next_down:
            track_y[(net, "down")] = level
            level += TRACK_PITCH
        tracks.append(track_y)
        cursor = level - TRACK_PITCH + CHANNEL_MARGIN
    top_edge = cursor

    for index, (pen, pins, width) in enumerate(rows):
        place(top_cell.cell, pen.cell, 0, final_offsets[index])

    side_left = max(width for _, _, width in rows) + SIDE_GAP
    nets_in_channels = {}
    for index, track_y in enumerate(tracks):
        for (net, side), level in track_y.items():
            nets_in_channels.setdefault(net, []).append((index, side, level))
    lead_nets = ["vdd"] + [member.net("ps2") for member in members]
    vertical = lead_nets + [net for net in sorted(nets_in_channels)
                            if net not in lead_nets and (net in ports or len(nets_in_channels[net]) > 1)]
    track_x = {net: snap(side_left + i * TRACK_PITCH) for i, net in enumerate(vertical)}

    # pins to tracks
    spans = {}
    for index, (pen, pins, width) in enumerate(rows):
        row_y = final_offsets[index]
        for pin in pins:
            if pin.side == "up":
                level = tracks[index][(pin.net, "up")]
            else:
                level = tracks[index - 1][(pin.net, "down")]
            start = row_y + pin.y
            top_cell.box("met1", pin.x - STRAP / 2, min(start, level - 0.16), pin.x + STRAP / 2,
                         max(start, level + 0.16))
            via1(top_cell, pin.x, level, STRAP)
            key = (pin.net, level)
            low, high = spans.get(key, (pin.x, pin.x))
            spans[key] = (min(low, pin.x), max(high, pin.x))

    for (net, level), (low, high) in spans.items():
        if net in track_x:
            high = max(high, track_x[net])
            low = min(low, track_x[net])
            via1(top_cell, track_x[net], level, TRACK_W)
        top_cell.box("met2", low - 0.2, level - TRACK_W / 2, high + 0.2, level + TRACK_W / 2)

    # mirror leads over the resistor row
    resistor_y = final_offsets[1]
    mim_width = snap(8 * math.sqrt(scale))
    mim_length = snap(11 * math.sqrt(scale))
    mim_right = side_left - MIM_GAP
    plate_y = resistor_y + 2.0
    plate_left = mim_right - len(members) * (mim_width + 1.0) + 1.0
    for index, member in enumerate(members):
        x = plate_left + index * (mim_width + 1.0)
        middle = mim(top_cell, x, plate_y, mim_width, mim_length)
        # the leftmost plate's arm runs highest, so no arm crosses another plate's riser
        arm_y = plate_y + mim_length + 2.0 + (len(members) - 1 - index) * 2.0
        x_track = track_x[member.net("ps2")]
        top_cell.box("met4", x + 0.1, middle - TOP_STRAP / 2, x + 0.9, arm_y + 0.3)
        top_cell.box("met4", x + 0.1, arm_y - 0.3, x_track + 0.3, arm_y + 0.3)
        riser(top_cell, x_track, arm_y)
    top_cell.box("met3", plate_left - 0.2, plate_y - 0.2, mim_right + 0.2, plate_y + mim_length + 0.2)
    top_cell.box("met3", mim_right, plate_y + 0.5, track_x["vdd"] + 0.3, plate_y + 1.1)
    riser(top_cell, track_x["vdd"], plate_y + 0.7, top="met3")

    # vertical tracks and ports
    ends = {}
    for net, x in track_x.items():
        levels = [level for (name, level) in spans if name == net]
        if net == "vdd":
            levels.append(plate_y + 0.4)
        for member in members:
            if net == member.net("ps2"):
                levels.append(plate_y + mim_length + 2.0 + (len(members) - 1 - members.index(member)) * 2.0 - 0.3)
        high = top_edge if net in ports else max(levels) + 0.2
        top_cell.box("met1", x - TRACK_W / 2, min(levels) - 0.2, x + TRACK_W / 2, high)
        if net in ports:
            ends[net] = x

    top_cell.cell.flatten(True)
    return top_cell.cell, ends


def riser(pen, x, y, top="met4"):
    # met1 track up to a plate's met3 or met4 at (x, y)
    pen.box("met2", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    pen.cuts("via", x - 0.075, y - 0.195, x + 0.075, y - 0.045)
    via2(pen, x - 0.185, y - 0.085, x + 0.185, y + 0.285)
    pen.box("met3", x - 0.3, y - 0.2, x + 0.3, y + 0.4)
    if top == "met4":
        via3(pen, x - 0.19, y - 0.09, x + 0.19, y + 0.29)


# tail bias, clamps and half-swing select; each returns its cell and its ports' points

def tail_bias(layout):
    cell = layout.create_cell("tail_bias")
    pen = Pen(cell)
    columns, gate = mos(pen, DIODE_W, DIODE_L, fingers=4)
    for x1, y1, x2, y2 in columns[1::2]:
        pen.box("met1", x1, y1, x2, gate[3])
    pen.box("met1", columns[0][0], gate[1], columns[-1][2], gate[3])

    # vss rail, a tap under the sources
    rail = (-0.3, -0.81, columns[-1][2] + 0.3, -0.4)
    tap(pen, *rail, "psdm")
    for x1, y1, x2, y2 in columns[0::2]:
        pen.box("met1", x1, rail[1], x2, y2)
    return cell, {"itune": ((columns[0][0] + columns[-1][2]) / 2, gate[3]), "vss": (rail[2], rail[1])}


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
    return cell, {net: (-0.93, y) for net, y in tracks.items()}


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
    return cell, {
        "vss": (-0.8, -2.205), "vdd": (0.0, 5.91), "en": (left, 1.8), "in": (pitch + SD / 2, 2.2),
        "vcm": (2 * pitch + SD / 2, 2.2), "in_half": (2 * pitch + 0.89, middle["in_half"]),
    }


# c0 bank

UNIT = 23.75
GAP = 2.4
STEP = UNIT + GAP
MARGIN = 1.3
ISLAND = 0.6
# the plane keeps 0.4 beside a vss unit, so the lines in a column gap run clear of it
HOLE = 2.0

# inner array from the top row down: the first half's base on vss and its trim groups b0 to b2, the second half's
# base on bm and its trim groups d0 to d2, spares dotted. The halves take alternate places as mirror images of each
# other, each trim group is centred on the array, and the base units line the dummies, where a vss unit meets the
# plane.
PLAN = """
bm  vss bm  .   bm  vss bm  vss bm  vss
vss d2  b2  d1  .   .   b1  d2  b2  bm
bm  b2  d2  b1  d0  b0  d1  b2  d2  vss
vss bm  vss bm  vss bm  vss bm  vss bm
"""
SECOND_HALF = {"bm", "d0", "d1", "d2"}
GATES = {"b0": "ctrim0", "b1": "ctrim1", "b2": "ctrim2", "bm": "m", "d0": "u0", "d1": "u1", "d2": "u2"}

# under the array, from the top: joins of the split groups, one level for each line of a column gap, the vss rail,
# the switches and their gate lines. The joins are 1 um apart with each half's groups side by side, because two
# neighbouring joins add to the capacitance of whichever floats while the other is on vss.
JOINS = {"b2": -2.1, "b1": -3.1, "d1": -4.1, "d2": -5.1, "bm": -6.1}
SPREADS = (-7.1, -7.7, -8.3)
RAIL = -9.2
SWITCH_TOP = -9.5
LINE_W = 0.2
LINE_OFFSETS = (0.7, 1.2, 1.7)


# side adds a via3 strap that ties the top plate to the met3 below
def mim_plates(pen, x, y, side=None):
    middle = mim(pen, x, y, UNIT, UNIT)
    inner, outer = 0.3, 1.1
    strap = {
        "left": (x - outer, y + MIM_INSET, x - inner, y + UNIT - MIM_INSET),
        "right": (x + UNIT + inner, y + MIM_INSET, x + UNIT + outer, y + UNIT - MIM_INSET),
        "bottom": (x + MIM_INSET, y - outer, x + UNIT - MIM_INSET, y - inner),
        "top": (x + MIM_INSET, y + UNIT + inner, x + UNIT - MIM_INSET, y + UNIT + outer),
    }.get(side)
    if side in ("left", "right"):
        pen.box("met4", min(strap[0], x + MIM_INSET), middle - TOP_STRAP / 2,
                max(strap[2], x + UNIT - MIM_INSET), middle + TOP_STRAP / 2)
    elif side:
        centre = x + UNIT / 2
        pen.box("met4", centre - TOP_STRAP / 2, min(strap[1], middle), centre + TOP_STRAP / 2, max(strap[3], middle))
    if strap:
        via3(pen, *strap)


# nfet hanging from top with its source up to the rail and its gate down to its line; returns the drain's x
def switch(pen, x, top, gate_y):
    (source, drain), pad = mos(pen.moved(x, top, mirror=True), 1, 0.15)
    pen.box("met1", x + source[0], top, x + source[2], top + 0.3)
    gate_x = x + (pad[0] + pad[2]) / 2
    pen.box("met1", x + pad[0], top - pad[3], x + pad[2], top - 1.8)
    via1(pen, gate_x, top - 1.8)
    pen.box("met2", gate_x - 0.16, gate_y, gate_x + 0.16, top - 1.8)
    via1(pen, gate_x, gate_y)
    drain_x = x + (drain[0] + drain[2]) / 2
    via1(pen, drain_x, top - 0.5, 0.26, 0.32)
    return drain_x


def cbank(layout):
    cell = layout.create_cell("cbank")
    pen = Pen(cell)
    plan = [line.split() for line in PLAN.strip().splitlines()][::-1]
    columns, rows = len(plan[0]) + 2, len(plan) + 2
    width, height = (columns - 1) * STEP + UNIT, (rows - 1) * STEP + UNIT
    groups = {(i + 1, j + 1): name for j, line in enumerate(plan) for i, name in enumerate(line) if name != "."}
    switched = {place: name for place, name in groups.items() if name != "vss"}

    # units, with the switched ones on islands in holes of the vss plane: Magic wants 1.34 from a capm to
    # unrelated met3, the kit deck 1.2 between bottom plates
    plane = db.Region(dbu_box(-MARGIN, -MARGIN, width + MARGIN, height + MARGIN))
    islands = db.Region()
    for c in range(columns):
        for r in range(rows):
            x, y = c * STEP, r * STEP
            if (c, r) in groups:
                mim_plates(pen, x, y)
                if (c, r) in switched:
                    plane -= db.Region(dbu_box(x - HOLE, y - HOLE, x + UNIT + HOLE, y + UNIT + HOLE))
                    islands += db.Region(dbu_box(x - ISLAND, y - ISLAND, x + UNIT + ISLAND, y + UNIT + ISLAND))
                continue

            # dummies and spares with both plates on vss, which LVS drops as shorted devices; a spare's strap
            # lands on the side that faces the plane
            if c in (0, columns - 1):
                side = "left" if c == 0 else "right"
            elif r in (0, rows - 1):
                side = "bottom" if r == 0 else "top"
            else:
                faces = {"bottom": (c, r - 1), "top": (c, r + 1), "left": (c - 1, r), "right": (c + 1, r)}
                side = next(name for name, place in faces.items() if place not in switched)
            mim_plates(pen, x, y, side)

    # top plates joined along the rows, and the rows by a met4 line in each outer column gap; the left one goes on
    # up to the bank's top edge
    for c, r in groups:
        x, middle = c * STEP, snap(r * STEP + UNIT / 2)
        if (c + 1, r) in groups:
            pen.box("met4", x + UNIT - MIM_INSET, middle - TOP_STRAP / 2, x + STEP + MIM_INSET, middle + TOP_STRAP / 2)
    spines = [UNIT + GAP / 2, (columns - 2) * STEP + UNIT + GAP / 2]
    first, last = snap(STEP + UNIT / 2), snap((rows - 2) * STEP + UNIT / 2)
    pen.box("met4", spines[0] - 0.5, first - TOP_STRAP / 2, spines[0] + 0.5, height + MARGIN)
    pen.box("met4", spines[1] - 0.5, first - TOP_STRAP / 2, spines[1] + 0.5, last + TOP_STRAP / 2)
    for r in range(1, rows - 1):
        middle = snap(r * STEP + UNIT / 2)
        pen.box("met4", spines[0], middle - TOP_STRAP / 2, STEP + MIM_INSET, middle + TOP_STRAP / 2)
        pen.box("met4", (columns - 2) * STEP + UNIT - MIM_INSET, middle - TOP_STRAP / 2, spines[1],
                middle + TOP_STRAP / 2)

    # bottom plates down the column gaps, the second half's to the gap on their left and the first half's to the
    # gap on their right, so that the two halves' lines meet in a gap only once; in each group the lowest row runs
    # nearest its own column, so that no stub crosses a line
    lines = {}
    for (c, r), name in sorted(switched.items(), key=lambda item: item[0][1]):
        leftward = name in SECOND_HALF
        lines.setdefault((c - 1 if leftward else c, leftward), []).append((c, r, name))
    drops = []
    for (gap, leftward), members in lines.items():
        if len(members) + len(lines.get((gap, not leftward), [])) > len(LINE_OFFSETS):
            raise ValueError(f"column gap {gap} holds too many lines")
        for k, (c, r, name) in enumerate(members):
            x, y = c * STEP, r * STEP
            if leftward:
                line_x = x - LINE_OFFSETS[k]
                via2(pen, x + 0.3, y - 0.57, x + 1.3, y - 0.17)
                pen.box("met2", line_x - LINE_W / 2, y - 0.57, x + 1.3, y - 0.17)
                origin = x + 0.8 + 1.5 * k
            else:
                line_x = x + UNIT + LINE_OFFSETS[k]
                via2(pen, x + UNIT - 1.3, y - 0.57, x + UNIT - 0.3, y - 0.17)
                pen.box("met2", x + UNIT - 1.3, y - 0.57, line_x + LINE_W / 2, y - 0.17)
                origin = x + UNIT - 1.53 - 1.5 * k
            pen.box("met2", line_x - LINE_W / 2, SPREADS[k] - 0.16, line_x + LINE_W / 2, y - 0.17)
            drops.append((name, line_x, SPREADS[k], origin))

    # no plane over the lines where they pass the bottom row of dummies
    for gap in {gap for gap, _ in lines}:
        left = gap * STEP + UNIT
        plane -= db.Region(dbu_box(left + ISLAND, 0, left + GAP - ISLAND, UNIT))
    pen.region("met3", plane)
    pen.region("met3", islands)

    # joins of the split groups
    for name, y in JOINS.items():
        positions = sorted(line_x for net, line_x, _, _ in drops if net == name)
        pen.box("met1", positions[0] - 0.13, y - 0.16, positions[-1] + 0.13, y + 0.16)
        for x in positions:
            via1(pen, x, y, 0.26, 0.32)

    # one switch a unit below its own column, drain up to its line's level
    gate_lines = {net: SWITCH_TOP - 2.5 - 0.6 * index for index, net in enumerate(GATES.values())}
    for name, line_x, level, origin in drops:
        drain_x = switch(pen, origin, SWITCH_TOP, gate_lines[GATES[name]])
        pen.box("met1", min(drain_x, line_x) - 0.13, level - 0.16, max(drain_x, line_x) + 0.13, level + 0.16)
        via1(pen, line_x, level, 0.26, 0.32)
        via1(pen, drain_x, level, 0.26, 0.32)
        pen.box("met2", drain_x - 0.13, SWITCH_TOP - 0.5, drain_x + 0.13, level)

    # vss: tap rail above the switches, up to the plane under the corner dummies
    risers = [UNIT / 2, (columns - 1) * STEP + UNIT / 2]
    tap(pen, risers[0] - 1.0, RAIL, risers[1] + 1.0, RAIL + 0.41, "psdm")
    for x in risers:
        via2(pen, x - 0.4, -1.2, x + 0.4, -0.3)
        pen.box("met2", x - 0.4, RAIL, x + 0.4, -0.3)
        via1(pen, x, RAIL + 0.205, 0.8, 0.41)
    origins = [origin for _, _, _, origin in drops]
    left, right = min(origins) - 1.0, max(origins) + 1.8
    for net, y in gate_lines.items():
        pen.box("met1", left, y - 0.16, right, y + 0.16)
    ports = {net: (left + 0.3, y) for net, y in gate_lines.items()}
    ports["top"] = (spines[0], height + MARGIN)
    ports["vss"] = (UNIT / 2, height + MARGIN)
    return cell, ports


# core

GROUPS = [
    ("ota_gm1_gm2p", [Member("gm1", 1.0), Member("gm2p", 1.0)]),
    ("ota_gm2n", [Member("gm2n", 1.0)]),
    ("ota_gqz", [Member("gqz", 0.037, (4.44, 9.5))]),
    ("ota_gqp", [Member("gqp", 0.0263, (4.2, 12.5))]),
    ("ota_gra_grb", [Member("gra", 0.25), Member("grb", 0.25)]),
]

TERMINALS = {
    "gm1": ("p", "z", "z"), "gm2p": ("z", "vcm", "z"), "gm2n": ("vcm", "z", "p"), "gra": ("in", "p", "p"),
    "grb": ("in_half", "p", "p"), "gqz": ("z", "vcm", "z"), "gqp": ("p", "vcm", "p"),
}


class Core:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("vdta_core")
        self.pen = Pen(self.cell)
        self.drops = []
        self.x = 0.0

    def bus_y(self, net):
        return BUS_Y + BUS_NETS.index(net) * BUS_PITCH

    def drop(self, net, x, y):
        # met1 from (x, y) up to the net's bus
        self.pen.box("met1", x - TRACK_W / 2, y, x + TRACK_W / 2, self.bus_y(net) + 0.16)
        self.drops.append((net, x, True))

    def jog(self, net, x1, x2, y):
        # met2 from a part's met1 at (x1, y) across to a drop at x2
        via1(self.pen, x1, y, 0.26, 0.32)
        self.pen.box("met2", min(x1, x2) - 0.16, y - 0.16, max(x1, x2) + 0.16, y + 0.16)
        via1(self.pen, x2, y)
        self.drop(net, x2, y)

    def strip(self, x1, x2, vss_x):
        # substrate tap on li under the drops, met1 only where the vss drop crosses it
        self.pen.box("tap", x1, STRIP_Y, x2, STRIP_Y + 0.41)
        self.pen.box("psdm", x1 - 0.125, STRIP_Y - 0.125, x2 + 0.125, STRIP_Y + 0.535)
        self.pen.cuts("licon", x1 + 0.12, STRIP_Y + 0.12, x2 - 0.12, STRIP_Y + 0.29)
        self.pen.box("li", x1, STRIP_Y, x2, STRIP_Y + 0.41)
        self.pen.box("mcon", vss_x - 0.085, STRIP_Y + 0.12, vss_x + 0.085, STRIP_Y + 0.29)

    def put(self, cell, top, rotation=0, mirror=False):
        # next part in the row, its top at the given height
        box = cell.dbbox().transformed(db.DCplxTrans(1, rotation, mirror, 0, 0))
        trans = place(self.cell, cell, self.x - box.left, top - box.top, rotation, mirror)
        self.x = snap(self.x + box.width() + PART_GAP)
        return trans

    def place_group(self, name, members):
        cell, ends = ota_group(self.layout, name, members)
        left = self.x
        trans = self.put(cell, ROW_TOP)
        for net, x in ends.items():
            x = (trans * db.DPoint(x, 0)).x
            if net in ("vdd", "vss"):
                self.drop(net, x, ROW_TOP)
            elif net == "nbias":
                self.drop("itune", x, ROW_TOP)
            else:
                member, node = net.rsplit("_", 1)
                self.drop(TERMINALS[member][("inp", "inn", "out").index(node)], x, ROW_TOP)
        vss_x = (trans * db.DPoint(ends["vss"], 0)).x
        self.strip(left + 1.0, max(self.x - PART_GAP - 1.0, vss_x + 0.5), vss_x)

    def place_bank(self):
        # top plate and plane up to the buses, switches along the core's lower edge
        cell, ports = cbank(self.layout)
        trans = self.put(cell, ROW_TOP)

        # top plate up to z, vss plane up to vss
        exit_point = trans * db.DPoint(*ports["top"])
        x, bus = exit_point.x, self.bus_y("z")
        self.pen.box("met4", x - 0.5, ROW_TOP - 0.5, x + 0.5, bus + 0.3)
        via3(self.pen, x - 0.3, bus - 0.3, x + 0.3, bus + 0.3)
        via2(self.pen, x - 0.3, bus - 0.3, x + 0.3, bus + 0.3)
        self.drops.append(("z", x, False))
        plane = trans * db.DPoint(*ports["vss"])
        x, bus = plane.x, self.bus_y("vss")
        self.pen.box("met3", x - 0.5, ROW_TOP - 0.5, x + 0.5, bus + 0.3)
        via2(self.pen, x - 0.3, bus - 0.3, x + 0.3, bus + 0.3)
        self.drops.append(("vss", x, False))
        for net in GATES.values():
            point = trans * db.DPoint(*ports[net])
            self.pen.label("met1", net, point.x, point.y)

    def place_clamps(self):
        cell, ports = clamps(self.layout)
        left = self.x
        trans = self.put(cell, ROW_TOP, mirror=True)
        for index, net in enumerate(("vcm", "z", "p")):
            point = trans * db.DPoint(*ports[net])
            x = point.x - 0.5 - index * TRACK_PITCH
            self.pen.box("met2", x - 0.16, point.y - 0.16, point.x, point.y + 0.16)
            via1(self.pen, x, point.y)
            self.drop(net, x, point.y)
        vss_x = self.x - PART_GAP - 0.5
        self.drop("vss", vss_x, STRIP_Y)
        self.strip(left - 2.0, self.x - PART_GAP, vss_x)

    def place_half_swing(self):
        # room on the left for the in and vss drops, on the right for vcm and in_half
        cell, ports = half_swing(self.layout)
        self.x += 4.0
        trans = self.put(cell, ROW_TOP)
        point = {net: trans * db.DPoint(*xy) for net, xy in ports.items()}
        self.pen.label("met1", "en", point["en"].x, point["en"].y)
        self.drop("vdd", point["vdd"].x, point["vdd"].y - 0.2)
        vss = point["vss"]
        self.pen.box("met1", vss.x - 1.35, vss.y - 0.205, vss.x, vss.y + 0.205)
        self.drop("vss", vss.x - 1.2, vss.y - 0.205)
        self.jog("in", point["in"].x, point["in"].x - 4.45, point["in"].y)
        self.jog("vcm", point["vcm"].x, point["vcm"].x + 2.25, point["vcm"].y)
        half = point["in_half"]
        self.pen.box("met2", half.x - 0.16, half.y - 0.16, half.x + 2.2, half.y + 0.16)
        via1(self.pen, half.x + 2.2, half.y)
        self.drop("in_half", half.x + 2.2, half.y)
        self.x += 2.0

    def place_tail_bias(self):
        cell, ports = tail_bias(self.layout)
        trans = self.put(cell, ROW_TOP)
        itune = trans * db.DPoint(*ports["itune"])
        self.drop("itune", itune.x, itune.y - 0.2)
        vss = trans * db.DPoint(*ports["vss"])
        self.pen.box("met1", vss.x - 0.3, vss.y, vss.x + 1.0, vss.y + 0.41)
        self.drop("vss", vss.x + 0.85, vss.y)

    def route_buses(self):
        for net in BUS_NETS:
            xs = [x for name, x, _ in self.drops if name == net]
            y = self.bus_y(net)
            self.pen.box("met2", min(xs) - 0.3, y - BUS_W / 2, max(xs) + 0.3, y + BUS_W / 2)
            for name, x, met1 in self.drops:
                if name == net and met1:
                    via1(self.pen, x, y)
            if net != "in_half":
                self.pen.label("met2", net, min(xs), y)


def vdta_core(layout):
    core = Core(layout)
    core.place_bank()
    core.place_clamps()
    for name, members in GROUPS:
        core.place_group(name, members)
    core.place_half_swing()
    core.place_tail_bias()
    core.route_buses()
    return core.cell


def render(path, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                                       "libs.tech", "klayout", "tech", "sky130A.lyp"))
    # implants and marker layers hide the devices at this scale
    hidden = {LAYERS[name] for name in ("rpm", "polyres", "nsdm", "psdm", "npc", "lvtn", "dnwell")}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        layers.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    width = 1400
    view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 0, 0, box, False)


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "gds")
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = vdta_core(layout)
    path = os.path.join(out, "vdta_core.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"vdta_core {box.width():.2f} x {box.height():.2f} um")
    render(path, os.path.join(root, "doc", "vdta_core_layout.png"))


if __name__ == "__main__":
    main()
