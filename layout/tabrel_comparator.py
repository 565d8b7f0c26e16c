import os
import re

import pya

SCHEMATIC = "spice/tabrel_comparator.spice"
GDS = "build/layout/tabrel_comparator.gds"
DRAWN_SCHEMATIC = "build/layout/tabrel_comparator.spice"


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
top = layout.create_cell("tabrel_comparator")

NUMBERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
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
# Every net runs on a Metal3 track between the PMOS row above and the NMOS row below.
# PMOS risers come down on Metal2 and NMOS risers come up on Metal4. The inputs enter at
# the left edge and the strobes and d leave at the right edge, and the devices are placed
# in that order, so the vin and vmid tracks never share an x with stb, stbb or d.
# The differential nets are nested about the p1 and p2 pair, so that each net of a pair
# has the mirror of its twin's neighbours. With h1 beside y2, the extracted offset was
# 14 mV against 0.75 mV for the schematic.

TRACKS = ["vss", "vin", "vmid", "ib", "tail", "q", "sq", "u1", "o1", "h1", "y1", "p1", "p2", "y2",
          "h2", "o2", "u2", "sqb", "qb", "avdd", "foot", "stb", "stbb", "d"]
LEFT_PINS = ["vin", "vmid", "ib"]
RIGHT_PINS = ["stb", "stbb", "d"]
TRACK_Y = {net: 0.8 + 0.7 * index for index, net in enumerate(TRACKS)}
CHANNEL_TOP = 0.8 + 0.7 * len(TRACKS)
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


# TRANSISTOR WITH ITS CONTACTS
# Local frame: diffusion from y = 0 to the finger width, drains toward -y (the channel side),
# sources and the gate toward +y. flip mirrors the frame for the NMOS side. Fingers under
# 0.3 um get a dog-bone diffusion from the PCell, so the gate strap is kept 0.3 um clear
# of the diffusion edge and each gate is extended up to it.

KINDS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAILS = ("avdd", "dvdd", "vss")


def mos(name, x, y, flip=False, ng=None, rail=None, width=None):
    device = devices[name]
    kind = KINDS[device["model"]]
    ng = ng or int(device.get("ng", 1))
    width = width or microns(device["w"])
    length = microns(device["l"])
    cell = pcell(kind, {"w": "%.3fu" % width, "l": "%.3fu" % length, "ng": ng}, x, y, flip)
    finger = width / ng
    reach = max(finger, 0.3)
    sign = -1 if flip else 1

    def local(layer, x1, y1, x2, y2):
        box(layer, x + x1, y + sign * y1, x + x2, y + sign * y2)

    strips = [(b.left + b.right) / 2 for b in shapes_of(cell, "Metal1")]
    gates = shapes_of(cell, "GatPoly")
    gate_x = strips[0] - 0.70
    local("GatPoly", strips[0] - 0.90, reach + 0.18, gates[-1].right, reach + 0.48)
    for gate in gates:
        local("GatPoly", gate.left, finger, gate.right, reach + 0.18)
    box("Cont", x + gate_x - 0.08, y + sign * (reach + 0.25), x + gate_x + 0.08, y + sign * (reach + 0.41))
    local("Metal1", gate_x - 0.13, reach + 0.13, gate_x + 0.13, reach + 0.53)

    source_x = strips[0] - 1.40
    for strip in strips[0::2]:
        local("Metal1", strip - 0.08, 0, strip + 0.08, reach + 1.10)
    local("Metal1", source_x - 0.2, reach + 0.80, strips[-1 - (len(strips) + 1) % 2] + 0.08, reach + 1.10)

    drain_x = strips[-1] + 0.75
    for strip in strips[1::2]:
        local("Metal1", strip - 0.08, -0.75, strip + 0.08, finger)
    local("Metal1", strips[1] - 0.08, -0.75, drain_x + 0.2, -0.45)

    drain, gate, source = device["nodes"][:3]
    pins = {"d": (drain, x + drain_x, y - sign * 0.60),
            "g": (gate, x + gate_x, y + sign * (reach + 0.33)),
            "s": (source, x + source_x, y + sign * (reach + 0.95))}
    if rail is not None and source in RAILS:
        box("Metal1", x + source_x - 0.15, y + sign * (reach + 0.95), x + source_x + 0.15, rail)
        del pins["s"]
    return {"pins": pins, "left": x + source_x - 0.2, "right": x + drain_x + 0.2}


# Dummies take the size of the halves beside them, with every terminal on the rail.
def dummy_of(name, supply):
    device = dict(devices[name])
    device["nodes"] = [supply] * 4
    devices["dummy_" + name] = device
    return ("dummy_" + name, {"width": microns(device["w"]) / 2})


def row(entries, x, y, flip, rail, gap=0.8):
    for entry in entries:
        name, options = (entry, {}) if isinstance(entry, str) else entry
        placed = mos(name, x + 2.0, y, flip, rail=rail, **options)
        x = placed["right"] + gap
        for net, px, py in placed["pins"].values():
            riser(net, px, py)
    return x


def half(name):
    return (name, {"width": microns(devices[name]["w"]) / 2})


# PMOS ROWS
# Input pair and latch pair in halves, A B B A between dummies.

avdd_dummy_pair = dummy_of("xmp1", "avdd")
avdd_dummy_latch = dummy_of("xmpl1", "avdd")
dvdd_row = [("xmps", {"ng": 4}), ("xmpr", {"ng": 4}), "xmlp1", "xmlp2", "xmlp3"]
avdd_row = [avdd_dummy_pair, half("xmp1"), half("xmp2"), half("xmp2"), half("xmp1"), avdd_dummy_pair,
            "xmpt", "xmpb", "xmpi1", "xmpi2",
            avdd_dummy_latch, half("xmpl1"), half("xmpl2"), half("xmpl2"), half("xmpl1"), avdd_dummy_latch,
            "xmco1", "xmco2", "xmch1", "xmch2", "xmpr1", "xmpr2", "xmpu1", "xmpu2"]

p_row_y = CHANNEL_TOP + 1.8
p_rail = p_row_y + 3.6
p_start = 0.0
p_end = row(avdd_row, p_start, p_row_y, False, p_rail + 0.5)
pcell("ntap1", {"w": "%.2fu" % (p_end - p_start + 2.0), "l": "1u"}, p_start - 1.0, p_rail)
riser("avdd", p_start, p_rail + 0.5)
box("Metal1", p_start - 0.2, p_rail, p_start + 0.2, p_rail + 0.5)
label("avdd", "Metal1", p_start - 0.6, p_rail + 0.5)

dvdd_start = p_end + 6.0
hv_end = row(dvdd_row[:2], dvdd_start, p_row_y, False, p_rail + 0.5)
lv_start = hv_end + 1.2
dvdd_end = row(dvdd_row[2:], lv_start, p_row_y, False, p_rail + 0.5)
pcell("ntap1", {"w": "%.2fu" % (dvdd_end - dvdd_start + 2.0), "l": "1u"}, dvdd_start - 1.0, p_rail)
label("dvdd", "Metal1", dvdd_end + 0.6, p_rail + 0.5)


# NMOS ROW
# The preamplifier loads sit inside their cross pair, xmn5 xmn3 xmn4 xmn6.

vss_dummy_latch = dummy_of("xmnl1", "vss")
hv_row = ["xmn5", "xmn3", "xmn4", "xmn6", "xmn7", "xmn8", "xmnf",
          vss_dummy_latch, half("xmnl1"), half("xmnl2"), half("xmnl2"), half("xmnl1"), vss_dummy_latch,
          "xmno1", "xmno2", "xmnh1", "xmnh2", "xmnu1", "xmnu2", "xmns", "xmnr"]
lv_row = ["xmln1", "xmln2", "xmln3"]

n_row_y = -1.8
n_rail = n_row_y - 3.6
n_start = 0.0
n_hv_end = row(hv_row, n_start, n_row_y, True, n_rail - 0.3)
n_lv_start = n_hv_end + 1.2
n_end = row(lv_row, n_lv_start, n_row_y, True, n_rail - 0.3)
pcell("ptap1", {"w": "%.2fu" % (n_end - n_start + 2.0), "l": "0.6u"}, n_start - 1.0, n_rail - 0.6)
riser("vss", n_start, n_rail - 0.3)
label("vss", "Metal1", n_start - 0.6, n_rail - 0.3)


# WELLS AND OXIDE

for layer, margin in (("NWell", 0.8), ("ThickGateOx", 0.5)):
    box(layer, p_start - 1.0 - margin, p_row_y - 1.2, p_end + 1.0 + margin, p_rail + 1.0 + margin)
box("NWell", dvdd_start - 1.8, p_row_y - 1.2, dvdd_end + 1.8, p_rail + 1.8)
box("ThickGateOx", dvdd_start - 1.5, p_row_y - 1.2, hv_end, p_rail + 1.5)
box("ThickGateOx", n_start - 1.5, n_rail - 1.1, n_hv_end, n_row_y + 1.2)


# CHANNEL

right_edge = max(dvdd_end, n_end) + 1.0
left_edge = -3.0
for net in TRACKS:
    low, high = span.get(net, [0.0, 0.0])
    if net in LEFT_PINS:
        low = left_edge
        label(net, "Metal3", left_edge + 0.2, TRACK_Y[net])
    if net in RIGHT_PINS:
        high = right_edge
        label(net, "Metal3", right_edge - 0.2, TRACK_Y[net])
    box("Metal3", low - 0.2, TRACK_Y[net] - 0.15, high + 0.2, TRACK_Y[net] + 0.15)


# LVS SCHEMATIC
# The schematic's wire capacitors stand for wiring that is now drawn and extracted, so the
# netlist that LVS compares against leaves them out.

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
with open(SCHEMATIC) as source, open(DRAWN_SCHEMATIC, "w") as drawn:
    drawn.writelines(line for line in source if not line.lower().startswith("cw"))
