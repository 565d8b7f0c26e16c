import os
import re

import pya

SCHEMATIC = "spice/tabrel_bias.spice"
GDS = "build/layout/tabrel_bias.gds"
DRAWN_SCHEMATIC = "build/layout/tabrel_bias.spice"


# SCHEMATIC SIZES

def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", value)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_devices(path):
    text = open(path).read().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], **params}
    return devices


devices = read_devices(SCHEMATIC)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tabrel_bias")

NUMBERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "ThickGateOx": (44, 0),
}
LAYER = {name: layout.layer(*number) for name, number in NUMBERS.items()}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4"]
VIA = [None, "Via1", "Via2", "Via3"]


# DRAWING HELPERS

def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, low, high, pad=0.4):
    for level in range(low, high + 1):
        box(METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for level in range(low, high):
        box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(net, layer, x, y):
    number = NUMBERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, x, y))


def pcell(name, params, x, y, flip=False):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    trans = pya.DCplxTrans(1, 0, flip, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def shapes_of(cell, layer):
    found = {(b.left, b.bottom, b.right, b.top): b for b in
             (shape.dbbox() for shape in cell.shapes(LAYER[layer]).each() if not shape.is_text())}
    return sorted(found.values(), key=lambda b: b.left)


# CHANNEL TRACKS
# Metal3 tracks between the cascode row above and the mirror stack below. Cascode risers
# come down on Metal2 and mirror risers come up on Metal4.

TRACKS = ["vss", "xcmp", "xamp", "vn", "vcn", "ibcmp", "ibamp", "avdd"]
PINS = ["vn", "vcn", "ibcmp", "ibamp", "avdd"]
TRACK_Y = {net: 0.8 + 0.7 * index for index, net in enumerate(TRACKS)}
CHANNEL_TOP = 0.8 + 0.7 * len(TRACKS)
LEFT_EDGE = -3.0
span = {}


def riser(net, x, y):
    track = TRACK_Y[net]
    span.setdefault(net, [x, x])
    span[net] = [min(span[net][0], x), max(span[net][1], x)]
    if y > track:
        via(x, y, 1, 2)
        box("Metal2", x - 0.1, track - 0.15, x + 0.1, y)
        via(x, track, 2, 3, pad=0.3)
    else:
        via(x, y, 1, 4)
        box("Metal4", x - 0.1, y, x + 0.1, track + 0.15)
        via(x, track, 3, 4, pad=0.3)


# CASCODE ROW
# Local frame as in the comparator: drains toward the channel, the source and gate on the
# far side next to the tap rail.

def mos(device, x, y, width, rail):
    length = microns(device["l"])
    cell = pcell("nmosHV", {"w": "%.3fu" % width, "l": "%.3fu" % length, "ng": 1}, x, y)
    strips = [(b.left + b.right) / 2 for b in shapes_of(cell, "Metal1")]
    gates = shapes_of(cell, "GatPoly")
    gate_x = strips[0] - 0.70
    box("GatPoly", x + strips[0] - 0.90, y + width + 0.18, x + gates[-1].right, y + width + 0.48)
    contact(x + gate_x, y + width + 0.33)
    box("Metal1", x + gate_x - 0.13, y + width + 0.13, x + gate_x + 0.13, y + width + 0.53)

    source_x = strips[0] - 1.40
    box("Metal1", x + strips[0] - 0.08, y, x + strips[0] + 0.08, y + width + 1.10)
    box("Metal1", x + source_x - 0.2, y + width + 0.80, x + strips[0] + 0.08, y + width + 1.10)
    drain_x = strips[1] + 0.75
    box("Metal1", x + strips[1] - 0.08, y - 0.75, x + strips[1] + 0.08, y + width)
    box("Metal1", x + strips[1] - 0.08, y - 0.75, x + drain_x + 0.2, y - 0.45)

    drain, gate, source = device["nodes"][:3]
    pins = {"d": (drain, x + drain_x, y - 0.60), "g": (gate, x + gate_x, y + width + 0.33)}
    if source == "vss":
        box("Metal1", x + source_x - 0.15, y + width + 0.95, x + source_x + 0.15, rail)
    else:
        pins["s"] = (source, x + source_x, y + width + 0.95)
    for net, px, py in pins.values():
        riser(net, px, py)
    return x + drain_x + 0.2


# Cascode units of 2 um, amp cmp amp, with a shorted dummy at each end.
cascode_amp = devices["xmnc_amp"]
cascode_cmp = devices["xmnc_cmp"]
unit = microns(cascode_cmp["w"])
cascode_dummy = dict(cascode_cmp, nodes=["vss"] * 4)
cascode_row = [cascode_dummy, cascode_amp, cascode_cmp, cascode_amp, cascode_dummy]

c_row_y = CHANNEL_TOP + 1.8
c_rail = c_row_y + unit + 1.6
x = 0.0
for device in cascode_row:
    x = mos(device, x + 2.0, c_row_y, unit, c_rail + 0.3) + 0.8
c_end = x
pcell("ptap1", {"w": "%.2fu" % (c_end + 2.0), "l": "0.6u"}, -1.0, c_rail)
riser("vss", 0.0, c_rail + 0.3)
label("vss", "Metal1", -0.6, c_rail + 0.3)


# MIRROR STACK
# Horizontal 20 um strips, amp cmp amp between shorted dummies, taps at both ends. Sources
# sit on the left bar, the gates are joined in poly across the gaps between the active
# strips, and the drains leave at the right end on one column a net.

mirror = devices["xmn_amp1"]
strip_width = microns(mirror["w"])
strip_length = microns(mirror["l"])
gap = 0.72
stack_x = 0.0
order = ["dummy", "xamp", "xcmp", "xamp", "dummy"]
tap_width = strip_length + 2.0

cursor = -1.2
pcell("ptap1", {"w": "%.2fu" % tap_width, "l": "0.6u"}, stack_x - 0.8, cursor - 0.6)
stack_top = cursor
cursor -= 0.6 + 1.5
strips = []
for index, net in enumerate(order):
    bottom = cursor - strip_width
    cell = pcell("nmosHV", {"w": "%.3fu" % strip_width, "l": "%.3fu" % strip_length, "ng": 1}, stack_x, bottom)
    drain = stack_x + [(b.left + b.right) / 2 for b in shapes_of(cell, "Metal1")][1]
    strips.append((net, bottom, drain))
    cursor = bottom - (2.0 if index == len(order) - 1 else gap)
pcell("ptap1", {"w": "%.2fu" % tap_width, "l": "0.6u"}, stack_x - 0.8, cursor - 0.6)
stack_bottom = cursor - 0.6
box("Metal1", stack_x - 0.8, stack_bottom, stack_x + 0.23, stack_top)
riser("vss", stack_x - 0.3, stack_top - 0.3)

# gates joined across the gaps between active strips
contacts = range(int((strip_length - 2.0) // 4.0) + 1)
gate_lines = []
for upper, lower in zip(strips[1:-2], strips[2:-1]):
    gap_high = upper[1]
    gap_low = lower[1] + strip_width
    middle = (gap_low + gap_high) / 2
    box("GatPoly", stack_x + 0.34, gap_low, stack_x + 0.34 + strip_length, gap_high)
    for step in contacts:
        contact(stack_x + 1.34 + 4.0 * step, middle)
    box("Metal1", stack_x + 1.1, middle - 0.13, stack_x + 1.34 + 4.0 * contacts[-1] + 0.24, middle + 0.13)
    gate_lines.append(middle)
box("Metal1", stack_x + 9.85, min(gate_lines), stack_x + 10.15, max(gate_lines))
riser("vn", stack_x + 10.0, max(gate_lines))

# dummies: gate pad on the outer edge, tied with the drain to the source bar
for (net, bottom, drain), outward in ((strips[0], 1), (strips[-1], -1)):
    edge = bottom + strip_width if outward > 0 else bottom
    box("GatPoly", stack_x + 0.34, edge, stack_x + 0.34 + strip_length, edge + outward * 0.62)
    for step in contacts:
        contact(stack_x + 1.34 + 4.0 * step, edge + outward * 0.40)
    box("Metal1", stack_x - 0.8, edge + outward * 0.27, drain + 0.08, edge + outward * 0.53)
    box("Metal1", drain - 0.08, edge, drain + 0.08, edge + outward * 0.53)

columns = {"xamp": strips[0][2] + 1.2, "xcmp": strips[0][2] + 2.2}
for net, bottom, drain in strips[1:-1]:
    middle = bottom + strip_width / 2
    box("Metal1", drain - 0.08, middle - 0.15, columns[net], middle + 0.15)
    riser(net, columns[net], middle)

box("ThickGateOx", -1.6, stack_bottom - 0.5, max(c_end, columns["xcmp"]) + 1.5, c_rail + 1.1)


# CHANNEL

for net in TRACKS:
    low, high = span.get(net, [0.0, 0.0])
    if net in PINS:
        low = LEFT_EDGE
        label(net, "Metal3", LEFT_EDGE + 0.2, TRACK_Y[net])
    box("Metal3", low - 0.2, TRACK_Y[net] - 0.15, high + 0.2, TRACK_Y[net] + 0.15)


# LVS SCHEMATIC
# The schematic's wire capacitors stand for wiring that is now drawn and extracted, so the
# netlist that LVS compares against leaves them out.

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
with open(SCHEMATIC) as source, open(DRAWN_SCHEMATIC, "w") as drawn:
    drawn.writelines(line for line in source if not line.lower().startswith("cw"))
