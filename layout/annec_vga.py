# ----------------------------------------------------------------------
# annec_vga.py    Drawn layout of the VGA core
# ----------------------------------------------------------------------
import os
import sys

import klayout.db as db

SCHEMATIC = "cells/annec_vga.spice"
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/annec_vga.gds"
PORTS = "VDD VSS INP INN TRP TRN OUTP OUTN VCM G2 G1 G0 IB".split()

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met2pin": (69, 16), "met2label": (69, 5),
}

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------
TRACK_PITCH = 0.6        # met1 tracks in a channel
SPINE_PITCH = 0.8        # met2 spines at the two edges
DEVICE_GAP = 0.6         # diffusion to diffusion in a row
UNIT_PITCH = 2.0         # ladder columns
PAD_Y = -0.33            # keeps the gate contact 0.245 from p+ diffusion
HALF = 0.16              # half width of tracks, stubs and pads


# ----------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------
def via1(cell, x, y):
    square(cell, "met1", x, y, HALF)
    square(cell, "via1", x, y, 0.075)
    square(cell, "met2", x, y, HALF)


def via2(cell, x, y):
    square(cell, "met2", x, y, 0.185)
    square(cell, "via2", x, y, 0.1)
    square(cell, "met3", x, y, 0.2)


def via3(cell, x, y):
    square(cell, "met3", x, y, 0.2)
    square(cell, "via3", x, y, 0.1)
    square(cell, "met4", x, y, 0.2)


def pad(cell, x, y):
    """li1 to met2 at a terminal pad."""
    square(cell, "mcon", x, y, 0.085)
    via1(cell, x, y)


# ----------------------------------------------------------------------
# MOS transistor, terminals leave downwards on met2
# ----------------------------------------------------------------------
def mos(cell, x, kind, w, l, drain, gate, source, height):
    """One transistor; its implant and lvtn span the row height and half the gaps."""
    # Short gates get longer source and drain, so the three pads keep a 0.46 pitch.
    sd = max(0.29, nm(0.605 - l / 2) / 1000)
    width = 2 * sd + l
    xs, xg, xd = x + 0.145, x + sd + l / 2, x + width - 0.145
    box(cell, "diff", x, 0, x + width, w)

    # gate and its contact below the diffusion
    box(cell, "poly", x + sd, PAD_Y - 0.165, x + sd + l, w + 0.13)
    box(cell, "poly", xg - 0.165, PAD_Y - 0.165, xg + 0.165, PAD_Y + 0.165)
    square(cell, "licon", xg, PAD_Y, 0.085)
    square(cell, "npc", xg, PAD_Y, 0.185)
    box(cell, "li", xg - 0.115, PAD_Y - 0.17, xg + 0.115, PAD_Y + 0.17)

    # source and drain contact columns
    count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
    first = (w - (count * 0.34 - 0.17)) / 2
    for xc in (xs, xd):
        for index in range(count):
            y = first + index * 0.34
            box(cell, "licon", xc - 0.085, y, xc + 0.085, y + 0.17)
        box(cell, "li", xc - 0.085, PAD_Y - 0.17, xc + 0.085, first + count * 0.34 - 0.09)

    for xc in (xs, xg, xd):
        pad(cell, xc, PAD_Y)

    # implant and threshold marker
    side = DEVICE_GAP / 2
    box(cell, "nsdm" if kind == "n" else "psdm", x - side, -0.125, x + width + side, height + 0.125)
    if kind == "plvt":
        box(cell, "lvtn", x - side, -0.18, x + width + side, height + 0.18)
    return width, [(xs, source), (xg, gate), (xd, drain)]


def mos_row(cell, entries, devices):
    """One row of n or p transistors, with its body tap strip on top."""
    x, pins, last = 0.0, [], None
    top = max(devices[name]["w"] / fingers for name, fingers in entries)
    for name, fingers in entries:
        device = devices[name]
        if last and device["kind"] != last:
            x += DEVICE_GAP
        width, terminals = mos(cell, x, device["kind"], device["w"] / fingers, device["l"],
                               device["d"], device["g"], device["s"], top)
        pins += [(px, PAD_Y, net) for px, net in terminals]
        x += width + DEVICE_GAP
        last = device["kind"]
    right = x - DEVICE_GAP

    # body tap strip and its rail
    tap = top + 0.6
    box(cell, "tap", 0, tap, right, tap + 0.41)
    box(cell, "li", 0, tap, right, tap + 0.41)
    box(cell, "met1", 0, tap, right, tap + 0.41)
    xc = 0.3
    while xc < right - 0.2:
        square(cell, "licon", xc, tap + 0.205, 0.085)
        square(cell, "mcon", xc, tap + 0.205, 0.085)
        xc += 0.5

    # tap implant and well
    body, tap_implant = "VSS", "psdm"
    if last != "n":
        body, tap_implant = "VDD", "nsdm"
        box(cell, "nwell", -0.3, -0.2, right + 0.3, tap + 0.59)
    box(cell, tap_implant, -0.125, tap - 0.125, right + 0.125, tap + 0.535)
    rails = [(body, tap + 0.205, 0.0, right)]
    return dict(pins=pins, rails=rails, width=right, top=tap + 0.59, bottom=PAD_Y - 0.2)


# ----------------------------------------------------------------------
# res_high_po unit and ladder
# ----------------------------------------------------------------------
def resistor_head(cell, x, y, sign):
    """Contact head beyond the body edge at y, towards sign."""
    end = y + sign * 2.08
    box(cell, "poly", x - 0.5, min(y, end), x + 0.5, max(y, end))
    box(cell, "licon", x - 0.095, min(y, y + sign * 2.0), x + 0.095, max(y, y + sign * 2.0))
    inner = y - sign * 0.08
    box(cell, "li", x - 0.175, min(inner, end), x + 0.175, max(inner, end))
    box(cell, "met1", x - 0.175, min(inner, end), x + 0.175, max(inner, end))
    for index in range(5):
        square(cell, "mcon", x, y + sign * (0.2 + 0.4 * index), 0.085)


def resistor(cell, x, length):
    # The marker ends at the contact slots, so Magic extracts the drawn length.
    box(cell, "poly", x - 0.5, 0, x + 0.5, length)
    box(cell, "polyres", x - 0.5, 0, x + 0.5, length)
    resistor_head(cell, x, 0, -1)
    resistor_head(cell, x, length, 1)


def ladder_row(cell, units, outside):
    """Resistor units side by side; same-net ends on one side are linked.

    Links of the P half and the centre run on met1 beyond the heads, links of
    the N half on met2 over the heads, so the two interleaved halves never touch.
    """
    pins, top = [], 0.0
    for index, unit in enumerate(units):
        if unit:
            resistor(cell, index * UNIT_PITCH, unit[1])
            top = max(top, unit[1])
    width = (len(units) - 1) * UNIT_PITCH

    # links between neighbours of one half
    for side in ("top", "bottom"):
        groups = []
        for index, unit in enumerate(units):
            if not unit:
                continue
            net, edge = (unit[2], unit[1]) if side == "top" else (unit[3], 0.0)
            x = index * UNIT_PITCH
            near = [group for group in groups
                    if group[0] == net and x - group[1][-1][0] <= 2 * UNIT_PITCH + 1e-6]
            if near:
                near[0][1].append((x, edge))
            else:
                groups.append((net, [(x, edge)]))
        sign = 1 if side == "top" else -1
        for net, places in groups:
            xs = [px for px, own in places]
            edge = sign * max(sign * own for px, own in places)
            for px, own in places:
                if own != edge:
                    box(cell, "met1", px - 0.175, min(own, edge), px + 0.175, max(own, edge))
            if net[0] == "N" and net[1:].isdigit() and len(places) > 1:
                y = edge + sign * 1.0
                for px in xs:
                    via1(cell, px, y)
                box(cell, "met2", min(xs) - HALF, y - HALF, max(xs) + HALF, y + HALF)
            else:
                y = edge + sign * 2.6
                for px in xs:
                    box(cell, "met1", px - 0.175, min(edge, y), px + 0.175, max(edge, y))
                box(cell, "met1", min(xs) - 0.175, y - HALF, max(xs) + 0.175, y + HALF)
                if net in outside:
                    via1(cell, xs[0], y)
            if net in outside:
                pins.append((xs[0], y, net, side))

    # one implant block over the whole ladder
    margin = 0.7
    for layer in ("rpm", "psdm", "npc"):
        box(cell, layer, -margin, -2.08 - 0.2, width + margin, top + 2.08 + 0.2)
    return dict(pins=pins, rails=[], width=width + margin, top=top + 2.08 + 2.6 + HALF,
                bottom=-2.6 - HALF)


# ----------------------------------------------------------------------
# MIM capacitor, both plates brought down to met2
# ----------------------------------------------------------------------
def mim(cell, x, side):
    box(cell, "capm", x, 0, x + side, side)
    box(cell, "met3", x - 0.14, -0.14, x + side + 0.14, side + 0.14)
    box(cell, "met4", x + 0.2, 0.2, x + side - 0.2, side - 0.2)
    # top plate contacts
    position = 0.6
    while position < side - 0.5:
        yc = 0.6
        while yc < side - 0.5:
            square(cell, "via3", x + position, yc, 0.1)
            yc += 0.8
        position += 0.8

    # both plates down to met2 below the capacitor
    bottom, top = x + 0.5, x + side - 0.7
    box(cell, "met3", bottom - 0.5, -3.0, bottom + 0.5, 0)
    via2(cell, bottom, -2.6)
    box(cell, "met4", top - 0.5, -3.0, top + 0.5, 0.2)
    box(cell, "met3", top - 0.5, -3.0, top + 0.5, -1.5)
    via3(cell, top, -2.0)
    via2(cell, top, -2.6)
    return bottom, top


def mim_row(cell, capacitors):
    x, pins = 0.0, []
    for name, side, upper, lower in capacitors:
        bottom, top = mim(cell, x, side)
        pins += [(bottom, -2.6, lower), (top, -2.6, upper)]
        x += side + 3.0
    height = max(side for name, side, upper, lower in capacitors)
    return dict(pins=pins, rails=[], width=x - 3.0, top=height + 0.14, bottom=-3.0)


# ----------------------------------------------------------------------
# Schematic reader (transistor sizes and nets)
# ----------------------------------------------------------------------
def read_subckts(path):
    subckts, current = {}, None
    for line in open(path):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            subckts[current][1].append(words)
    return subckts


def transistors(subckts, cell="annec_vga", prefix="", mapping=None):
    ports, lines = subckts[cell]
    mapping = mapping or {}
    found = {}
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        nets = [mapping.get(node, prefix + node) for node in nodes[:-1]]
        model = nodes[-1]
        if model in subckts:
            inner = dict(zip(subckts[model][0], nets))
            found.update(transistors(subckts, model, prefix + words[0] + "/", inner))
        elif "fet" in model:
            kind = "n" if "nfet" in model else ("plvt" if "lvt" in model else "p")
            found[prefix + words[0]] = dict(kind=kind, d=nets[0], g=nets[1], s=nets[2],
                                            w=float(params["w"]), l=float(params["l"]))
    return found


# ----------------------------------------------------------------------
# Placement tables
# ----------------------------------------------------------------------
def single(*names):
    return [(name, 1) for name in names]


def interleave(first, second):
    return [entry for pair in zip(first, second) for entry in pair]


def numbered(stem, count):
    return single(*["%s%d" % (stem, index) for index in range(1, count + 1)])


# Each input pair is two fingers a side, mirrored about the row centre.
PAIRS = ["XM2A", "XM1A", "XM3A", "XM2B", "XM1B", "XM3B"]
INPUT_PAIRS = [(name, 2) for name in PAIRS] + [(name, 2) for name in reversed(PAIRS)]

# Each port's chain mirrored about the row centre, ports 1 and 2 interleaved
DEGENERATION = single("XMH1_1", "XMH2_1", "XMR1_1", "XMR2_1", "XMR1_2", "XMR2_2",
                      "XMK1", "XMK2",
                      "XMR2_3", "XMR1_3", "XMR2_4", "XMR1_4", "XMH2_2", "XMH1_2")

SWITCHES = ["XT%s%d" % (side, index) for index in range(6) for side in "PN"]
GATES = ["XI2", "XI1", "XI0", "XDG", "XSG", "XS0", "XS1", "XS2", "XS3", "XS4", "XS5"]
DECODERS = ["XD%d" % index for index in range(6)]


def cells_of(names, devices):
    return [name for stem in names for name in sorted(devices) if name.startswith(stem + "/")]


def placement(devices):
    analog_p = (single("XMB0_1", "XMB0_2", "XMB1_1", "XMB1_2", "XMB3", "XMB6")
                + numbered("XMCT_", 4)
                + [("XMC1", 2), ("XMC2", 2), ("XMC2", 2), ("XMC1", 2)]
                + interleave(numbered("XMPA", 9), numbered("XMPB", 9))
                + single("XMCA", "XMCB")
                + interleave(numbered("XM7A_", 10), numbered("XM7B_", 10)))
    analog_n = (single("XMB2_1", "XMB4", "XMB5", "XMB2_2")
                + numbered("XMCM_", 4) + numbered("XMCD_", 4)
                + single("XMT1A_1", "XMT2A_1", "XMT1B_1", "XMT2B_1", "XMT3_1", "XMT3_2", "XMT3_3",
                         "XMT2B_2", "XMT1B_2", "XMT2A_2", "XMT1A_2")
                + INPUT_PAIRS
                + single("XMNA", "XMNB")
                + interleave(numbered("XMSA", 7), numbered("XMSB", 7))
                + single("XM6A", "XM6B"))
    logic = cells_of(GATES + DECODERS, devices)
    logic_p = single(*([name + "/XMP" for name in SWITCHES]
                       + [name for name in logic if devices[name]["kind"] != "n"]))
    logic_n = single(*([name + "/XMN" for name in SWITCHES]
                       + [name for name in logic if devices[name]["kind"] == "n"]))
    return [analog_p, analog_n, DEGENERATION, logic_p, logic_n]


# ----------------------------------------------------------------------
# Ladder and capacitor tables
# ----------------------------------------------------------------------
UNIT_LENGTH = 30.0       # 10 kOhm unit
NULLING_LENGTH = 45.0    # Miller zero resistor
MILLER_SIDE = 33.0       # 2.2 pF
BYPASS_SIDE = 15.5       # centre bypass, about 0.5 pF


def ladder_units():
    """P and N units alternate; node k of a half lies on top when k is even."""
    def node(half, k):
        return "CTR" if k == 0 else ("OUT" + half if k == 32 else half + str(k))

    units = [("dummy", UNIT_LENGTH, "VSS", "VSS")] * 2
    for k in range(32, 0, -1):
        for half in "PN":
            upper, lower = node(half, k), node(half, k - 1)
            if k % 2:
                upper, lower = lower, upper
            units.append(("XR%s%d" % (half, k), UNIT_LENGTH, upper, lower))
    units += [("dummy", UNIT_LENGTH, "VSS", "VSS")] * 2
    units += [None]
    units += [("XRZA", NULLING_LENGTH, "O1A", "ZA"), ("XRZB", NULLING_LENGTH, "O1B", "ZB")]
    return units


CAPACITORS = [
    ("XCCA", MILLER_SIDE, "ZA", "OUTP"),
    ("XCSP", BYPASS_SIDE, "OUTP", "CTR"),
    ("XCSN", BYPASS_SIDE, "OUTN", "CTR"),
    ("XCCB", MILLER_SIDE, "ZB", "OUTN"),
]


# ----------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------
def spines(channels, blocks):
    """Nets that leave their channel, and the ports, get a met2 spine at the nearer edge."""
    width = max(block["width"] for name, cell, block in blocks)
    places, count = {}, {}
    for nets in channels.values():
        for net, pins in nets.items():
            places.setdefault(net, []).extend(pin[0] for pin in pins)
            count[net] = count.get(net, 0) + 1
    for name, cell, block in blocks:
        for net, ry, left, right in block["rails"]:
            places.setdefault(net, []).append((left + right) / 2)
            count[net] = count.get(net, 0) + 2
    sides = {"left": [], "right": []}
    for net in sorted(places):
        if count[net] > 1 or net in PORTS:
            middle = sum(places[net]) / len(places[net])
            sides["left" if middle < width / 2 else "right"].append(net)
    position = {net: -3.0 - index * SPINE_PITCH for index, net in enumerate(sides["left"])}
    position.update({net: width + 3.0 + index * SPINE_PITCH
                     for index, net in enumerate(sides["right"])})
    return position


def pack(nets, spine_x):
    """Left-edge packing: nets whose spans are apart share a track."""
    spans = []
    for net, pins in nets.items():
        xs = [pin[0] for pin in pins] + ([spine_x[net]] if net in spine_x else [])
        spans.append((min(xs), max(xs), net))
    ends, slot = [], {}
    for low, high, net in sorted(spans):
        free = [index for index, end in enumerate(ends) if end + 1.0 < low]
        slot[net] = free[0] if free else len(ends)
        if free:
            ends[free[0]] = high
        else:
            ends.append(high)
    return slot, len(ends)


# ----------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------
def build():
    # every transistor placed once
    devices = transistors(read_subckts(SCHEMATIC))
    rows = placement(devices)
    placed = {}
    for entries in rows:
        for name, fingers in entries:
            placed[name] = placed.get(name, 0) + 1 / fingers
    missing = [name for name in devices if abs(placed.get(name, 0) - 1) > 1e-6]
    extra = [name for name in placed if name not in devices]
    if missing or extra:
        sys.exit("placement does not cover the schematic: %s %s" % (missing, extra))

    # blocks from top to bottom
    top = layout.create_cell("annec_vga")
    used = {net for device in devices.values() for net in (device["d"], device["g"], device["s"])}
    used |= {net for cap in CAPACITORS for net in cap[2:]} | set(PORTS)

    ladder_cell = layout.create_cell("ladder")
    ladder = ladder_row(ladder_cell, ladder_units(), used)

    blocks = [("ladder", ladder_cell, ladder)]
    for index, entries in enumerate(rows):
        cell = layout.create_cell("row%d" % index)
        blocks.append(("row%d" % index, cell, mos_row(cell, entries, devices)))
    mim_cell = layout.create_cell("mim")
    blocks.append(("mim", mim_cell, mim_row(mim_cell, CAPACITORS)))

    # channels, spines and stacking
    channels = {}
    for name, cell, block in blocks:
        for pin in block["pins"]:
            channel = "above_" + name if pin[3:] == ("top",) else name
            channels.setdefault(channel, {}).setdefault(pin[2], []).append(pin)
    spine_x = spines(channels, blocks)

    y, origin, tracks = 0.0, {}, {}
    for name, cell, block in blocks:
        slot, count = pack(channels.get("above_" + name, {}), spine_x)
        for net, index in slot.items():
            tracks[("above_" + name, net)] = y - 0.5 - index * TRACK_PITCH
        if count:
            y -= 0.5 + count * TRACK_PITCH + 0.5
        origin[name] = y - 1.0 - block["top"]
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, nm(origin[name]))))
        start = origin[name] + block["bottom"] - 1.0
        slot, count = pack(channels.get(name, {}), spine_x)
        for net, index in slot.items():
            tracks[(name, net)] = start - index * TRACK_PITCH
        y = start - count * TRACK_PITCH

    # rails, tracks and stubs
    heights = {}
    for name, cell, block in blocks:
        for net, ry, left, right in block["rails"]:
            yy = origin[name] + ry
            heights.setdefault(net, []).append(yy)
            box(top, "met1", min(left, spine_x[net]) - HALF, yy - 0.205,
                max(right, spine_x[net]) + HALF, yy + 0.205)
            via1(top, spine_x[net], yy)
    for (channel, net), ty in tracks.items():
        heights.setdefault(net, []).append(ty)
        pins = channels[channel][net]
        xs = [pin[0] for pin in pins] + ([spine_x[net]] if net in spine_x else [])
        box(top, "met1", min(xs) - HALF, ty - HALF, max(xs) + HALF, ty + HALF)
        if net in spine_x:
            via1(top, spine_x[net], ty)
        for pin in pins:
            py = origin[channel.replace("above_", "")] + pin[1]
            box(top, "met2", pin[0] - HALF, min(py, ty) - HALF, pin[0] + HALF, max(py, ty) + HALF)
            via1(top, pin[0], ty)

    # spines, with the port labels at their upper ends
    for net, x in spine_x.items():
        low, high = min(heights[net]), max(heights[net]) + 2.0
        box(top, "met2", x - HALF, low - HALF, x + HALF, high)
        if net in PORTS:
            box(top, "met2pin", x - HALF, high - 1.0, x + HALF, high)
            label = db.Text(net, db.Trans(nm(x), nm(high - 0.5)))
            top.shapes(LAYER["met2pin"]).insert(label)
            top.shapes(LAYER["met2label"]).insert(label)

    top.flatten(True)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    bbox = top.dbbox()
    print("annec_vga: %.1f x %.1f um, %d devices" % (bbox.width(), bbox.height(), len(devices)))


build()
