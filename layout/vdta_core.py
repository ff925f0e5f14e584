import math
import os

import klayout.db as db

GRID = 0.005

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "dnwell": (64, 18),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "met1_label": (68, 5),
}

# device rules
SD = 0.3
TAP = 0.41
DIFF_TAP_GAP = 0.3
STRAP = 0.29
FINGER_MAX = 10.0
RES_W = 0.35
RES_PITCH = 0.56
RES_HEAD = 2.08
RA_UNIT = 70.0

# routing
TRACK_PITCH = 0.6
TRACK_W = 0.3
CHANNEL_MARGIN = 1.0
SIDE_GAP = 2.0
MIM_GAP = 2.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def fingers(width, single_below=1.0):
    if width < single_below:
        return 1, snap(width)
    count = 2 * math.ceil(width / (2 * FINGER_MAX))
    return count, snap(width / count)


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index).insert(box)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def bbox(self):
        return self.cell.dbbox()


# contacts and vias

def square_array(low, high, size, pitch, margin):
    # snap the start once: snapping each cut apart can leave 0.185 between mcons
    count = max(1, int((high - low - 2 * margin - size) / pitch + 1e-9) + 1)
    start = snap((low + high) / 2 - ((count - 1) * pitch + size) / 2)
    return [snap(start + i * pitch) for i in range(count)]


def contact_column(canvas, x, y1, y2):
    ys = square_array(y1, y2, 0.17, 0.34, 0.06)
    for y in ys:
        canvas.box("licon", x - 0.085, y, x + 0.085, y + 0.17)
    li_low = ys[0] - 0.08
    li_high = max(ys[-1] + 0.17 + 0.08, li_low + 0.36)
    canvas.box("li", x - 0.085, li_low, x + 0.085, li_high)
    for y in square_array(li_low, li_high, 0.17, 0.36, 0.0):
        canvas.box("mcon", x - 0.085, y, x + 0.085, y + 0.17)
    canvas.box("met1", x - STRAP / 2, li_low, x + STRAP / 2, li_high)
    return li_low, li_high


def via1(canvas, x, y):
    canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(canvas, x, y):
    canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(canvas, x, y):
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack_to_met3(canvas, x, y):
    canvas.box("met2", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    via1(canvas, x, y - 0.12)
    via2(canvas, x, y + 0.1)
    canvas.box("met3", x - 0.3, y - 0.2, x + 0.3, y + 0.4)


# devices

class Pin:
    def __init__(self, net, x, y, side):
        self.net = net
        self.x = snap(x)
        self.y = snap(y)
        self.side = side


def mos(canvas, x0, polarity, wf, length, nf, drain, gate, source, body, lvt=False, pins=None):
    # body tap at each end, gate strap right of the right tap
    tap_left = x0
    diff_left = tap_left + TAP + DIFF_TAP_GAP
    diff_right = diff_left + nf * length + (nf + 1) * SD
    tap_right = diff_right + DIFF_TAP_GAP
    gate_x = tap_right + TAP + 0.3
    right = gate_x + STRAP / 2
    diff_implant, tap_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")

    canvas.box("diff", diff_left, 0, diff_right, wf)
    canvas.box(diff_implant, diff_left - DIFF_TAP_GAP / 2, -0.125, diff_right + DIFF_TAP_GAP / 2, wf + 0.125)
    if lvt:
        canvas.box("lvtn", diff_left - 0.18, -0.18, diff_right + 0.18, wf + 0.18)
    for tap_x in (tap_left, tap_right):
        canvas.box("tap", tap_x, 0, tap_x + TAP, wf)
        canvas.box(tap_implant, tap_x - 0.125 if tap_x == tap_left else tap_x - DIFF_TAP_GAP / 2, -0.125,
                   tap_x + TAP + DIFF_TAP_GAP / 2 if tap_x == tap_left else tap_x + TAP + 0.125, wf + 0.125)
        top = contact_column(canvas, tap_x + TAP / 2, 0, wf)[1]
        pins.append(Pin(body, tap_x + TAP / 2, top, "up"))

    x = diff_left
    for finger in range(nf + 1):
        net = source if finger % 2 == 0 else drain
        top = contact_column(canvas, x + SD / 2, 0, wf)[1]
        pins.append(Pin(net, x + SD / 2, top, "up"))
        x += SD + length

    # poly contacts 0.25 above the diffusion: 0.235 to p+ diffusion is the rule
    bar_low = wf + 0.14
    bar_high = wf + 0.51
    first_gate = diff_left + SD
    last_gate = diff_left + SD + (nf - 1) * (SD + length)
    for finger in range(nf):
        gx = first_gate + finger * (SD + length)
        canvas.box("poly", gx, -0.13, gx + length, bar_high)
        canvas.box("licon", gx + length / 2 - 0.085, wf + 0.25, gx + length / 2 + 0.085, wf + 0.42)
    canvas.box("poly", first_gate, bar_low, last_gate + length, bar_high)
    canvas.box("npc", first_gate - 0.1, wf + 0.15, last_gate + length + 0.1, wf + 0.52)
    canvas.box("li", first_gate + length / 2 - 0.165, wf + 0.25, gate_x + 0.165, wf + 0.42)
    canvas.box("mcon", gate_x - 0.085, wf + 0.25, gate_x + 0.085, wf + 0.42)
    canvas.box("met1", gate_x - STRAP / 2, wf + 0.19, gate_x + STRAP / 2, wf + 0.48)
    pins.append(Pin(gate, gate_x, wf + 0.48, "up"))
    return {"tap_left": tap_left, "tap_right": tap_right + TAP, "right": right, "top": bar_high}


def resistor_chain(canvas, x0, segments, length, end_a, end_b, pins):
    # meander; with an odd count the last end is at the bottom
    for index in range(segments):
        x = x0 + index * RES_PITCH
        canvas.box("poly", x - RES_W / 2, -RES_HEAD, x + RES_W / 2, length + RES_HEAD)
        canvas.box("polyres", x - RES_W / 2, 0, x + RES_W / 2, length)
        canvas.box("psdm", x - 0.285, -RES_HEAD - 0.11, x + 0.285, length + RES_HEAD + 0.11)
        canvas.box("npc", x - 0.3, -RES_HEAD - 0.095, x + 0.3, length + RES_HEAD + 0.095)
        canvas.box("rpm", x - 0.635, -RES_HEAD - 0.2, x + 0.635, length + RES_HEAD + 0.2)
        for y in (-2.0, length):
            canvas.box("licon", x - 0.095, y, x + 0.095, y + 2.0)
            canvas.box("li", x - 0.175, y - 0.08, x + 0.175, y + 2.08)
    for index in range(segments - 1):
        x = x0 + index * RES_PITCH
        y = -2.08 if index % 2 == 0 else length
        canvas.box("li", x - 0.175, y, x + RES_PITCH + 0.175, y + 2.16)
    last = x0 + (segments - 1) * RES_PITCH
    ends = [(x0, True, end_a), (last, segments % 2 == 0, end_b)]
    for x, at_top, net in ends:
        y = length if at_top else -2.0
        for mcon_y in square_array(y, y + 2.0, 0.17, 0.36, 0.0):
            canvas.box("mcon", x - 0.085, mcon_y, x + 0.085, mcon_y + 0.17)
        canvas.box("met1", x - STRAP / 2, y - 0.055, x + STRAP / 2, y + 2.055)
        pins.append(Pin(net, x, y + 2.055 if at_top else y - 0.055, "up" if at_top else "down"))
    return last + RES_PITCH


def mim(canvas, x, y, width, length):
    canvas.box("capm", x, y, x + width, y + length)
    canvas.box("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    canvas.box("met4", x + 0.1, y + 0.1, x + width - 0.1, y + length - 0.1)
    for vx in square_array(x, x + width, 0.2, 0.4, 0.2):
        for vy in square_array(y, y + length, 0.2, 0.4, 0.2):
            canvas.box("via3", vx, vy, vx + 0.2, vy + 0.2)


# ota group

class Member:
    def __init__(self, name, scale):
        self.name = name
        self.scale = scale

    def net(self, node):
        return f"{self.name}_{node}"


def pair_row(canvas, members, scale, pins):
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
            info = mos(canvas, left, "n", wf, 0.75, 1, "vss", "vss", "vss", "vss", lvt=True, pins=pins)
        else:
            drain = member.net("d1") if side == "1" else member.net("out")
            gate = member.net("inp") if side == "1" else member.net("inn")
            source = member.net("s" + side)
            info = mos(canvas, left, "n", wf, 0.75, nf, drain, gate, source, source, lvt=True, pins=pins)
        hole = (x, -0.4, info["tap_right"] + 0.2, wf + 0.4)
        holes.append(hole)
        x = hole[2] + 1.3
    left = holes[0][0] - 1.03
    right = holes[-1][2] + 2.0
    bottom = -0.4 - 1.03
    top = wf + 0.4 + 1.03
    canvas.box("dnwell", left, bottom, right, top)
    well = db.Region(db.DBox(left - 0.4, bottom - 0.4, right + 0.4, top + 0.4).to_itype(canvas.layout.dbu))
    for hole in holes:
        well -= db.Region(db.DBox(*hole).to_itype(canvas.layout.dbu))
    canvas.cell.shapes(canvas.layout.layer(*LAYERS["nwell"])).insert(well)
    tap_x = holes[-1][2] + 0.9
    canvas.box("tap", tap_x - TAP / 2, 0, tap_x + TAP / 2, wf)
    canvas.box("nsdm", tap_x - TAP / 2 - 0.125, -0.125, tap_x + TAP / 2 + 0.125, wf + 0.125)
    top_strap = contact_column(canvas, tap_x, 0, wf)[1]
    pins.append(Pin("vdd", tap_x, top_strap, "up"))
    return right + 0.4


def resistor_row(canvas, members, scale, pins):
    # ra halves in the same order
    units = max(1, round(1 / scale))
    mirror_total = 110 / scale
    mirror_segments = max(2, 2 * math.ceil(mirror_total / (2 * RA_UNIT)))
    mirror_length = snap(mirror_total / mirror_segments)
    x = 0.0
    x = resistor_chain(canvas, x, 2, RA_UNIT, "vss", "vss", pins)
    halves = [(member, "1") for member in members] + [(member, "2") for member in reversed(members)]
    for member, side in halves:
        x = resistor_chain(canvas, x, units, RA_UNIT, member.net("s" + side), member.net("tail"), pins)
    x = resistor_chain(canvas, x, 2, RA_UNIT, "vss", "vss", pins)
    for member, side in halves:
        x = resistor_chain(canvas, x, mirror_segments, mirror_length, "vdd", member.net("ps" + side), pins)
    return x


def tail_row(canvas, members, scale, pins):
    nf, wf = fingers(40 * scale)
    x = 0.0
    for member in members:
        info = mos(canvas, x, "n", wf, 2.0, nf, member.net("tail"), "nbias", "vss", "vss", pins=pins)
        x = info["right"] + 0.6
    return x


def mirror_row(canvas, members, scale, pins):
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
            first = mos(canvas, left, "p", wf_main, 1.0, nf_main, middle, d1, ps, ps, lvt=True, pins=pins)
            second = mos(canvas, first["right"] + 0.6, "p", wf_cascode, 0.5, nf_cascode, output, d1, middle, ps,
                         lvt=True, pins=pins)
            high = max(wf_main, wf_cascode)
            canvas.box("nwell", x, -0.3, second["tap_right"] + 0.3, high + 0.3)
            x = second["tap_right"] + 0.3 + 1.4
    return x


def place(target, row, y):
    target.cell.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(db.DVector(0, snap(y)))))


def beside(layout, name, parts, gap=2.0):
    # tops aligned
    canvas = Canvas(layout, name)
    top = max(part[0].bbox().top for part in parts)
    pins = []
    x = 0.0
    for part, part_pins, width in parts:
        dy = snap(top - part.bbox().top)
        canvas.cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(db.DVector(x, dy))))
        pins += [Pin(pin.net, pin.x + x, pin.y + dy, pin.side) for pin in part_pins]
        x = snap(x + width + gap)
    return canvas, pins, x - gap


def ota_group(name, members):
    # smaller of two floorplans
    options = []
    for folded in (False, True):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw_group(layout, name, members, folded)
        options.append((cell.bbox().width() * cell.bbox().height(), layout, cell))
    return min(options, key=lambda option: option[0])[1:]


def draw_group(layout, name, members, folded):
    # folded puts the tails and mirrors beside the resistors
    scale = members[0].scale
    rows = []
    for builder in (pair_row, resistor_row, tail_row, mirror_row):
        canvas = Canvas(layout, f"{name}_{builder.__name__}")
        pins = []
        width = builder(canvas, members, scale, pins)
        rows.append((canvas, pins, width))
    if folded:
        rows = [rows[0], beside(layout, f"{name}_band", rows[1:])]

    top_cell = Canvas(layout, name)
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
    for index, (canvas, pins, width) in enumerate(rows):
        box = canvas.bbox()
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

    for index, (canvas, pins, width) in enumerate(rows):
        place(top_cell, canvas, final_offsets[index])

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
    for index, (canvas, pins, width) in enumerate(rows):
        row_y = final_offsets[index]
        for pin in pins:
            if pin.side == "up":
                level = tracks[index][(pin.net, "up")]
            else:
                level = tracks[index - 1][(pin.net, "down")]
            start = row_y + pin.y
            top_cell.box("met1", pin.x - STRAP / 2, min(start, level - 0.16), pin.x + STRAP / 2,
                         max(start, level + 0.16))
            via1(top_cell, pin.x, level)
            key = (pin.net, level)
            low, high = spans.get(key, (pin.x, pin.x))
            spans[key] = (min(low, pin.x), max(high, pin.x))

    for (net, level), (low, high) in spans.items():
        if net in track_x:
            high = max(high, track_x[net])
            low = min(low, track_x[net])
            via1(top_cell, track_x[net], level)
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
        mim(top_cell, x, plate_y, mim_width, mim_length)
        # the leftmost plate's arm runs highest, so no arm crosses another plate's riser
        arm_y = plate_y + mim_length + 2.0 + (len(members) - 1 - index) * 2.0
        net = member.net("ps2")
        top_cell.box("met4", x + 0.1, plate_y + 1.0, x + 0.9, arm_y + 0.3)
        top_cell.box("met4", x + 0.1, arm_y - 0.3, track_x[net] + 0.3, arm_y + 0.3)
        via3(top_cell, track_x[net], arm_y + 0.1)
        stack_to_met3(top_cell, track_x[net], arm_y)
    top_cell.box("met3", plate_left - 0.2, plate_y - 0.2, mim_right + 0.2, plate_y + mim_length + 0.2)
    top_cell.box("met3", mim_right, plate_y + 0.5, track_x["vdd"] + 0.3, plate_y + 1.1)
    stack_to_met3(top_cell, track_x["vdd"], plate_y + 0.7)

    # vertical tracks and ports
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
            top_cell.label("met1_label", x, top_edge - 0.3, net)

    top_cell.cell.flatten(True)
    return top_cell


GROUPS = [
    ("ota_gm2n", [("gm2n", 1.0)]),
    ("ota_gm1_gm2p", [("gm1", 1.0), ("gm2p", 1.0)]),
    ("ota_gra_grb", [("gra", 0.25), ("grb", 0.25)]),
    ("ota_gqz", [("gqz", 0.037)]),
    ("ota_gqp", [("gqp", 0.0263)]),
]


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for name, spec in GROUPS:
        layout, group = ota_group(name, [Member(member, scale) for member, scale in spec])
        for cell in list(layout.each_cell()):
            if cell.cell_index() != group.cell.cell_index() and cell.parent_cells() == 0:
                layout.delete_cell(cell.cell_index())
        layout.write(os.path.join(out, f"{name}.gds"))
        box = group.bbox()
        print(f"{name} {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
