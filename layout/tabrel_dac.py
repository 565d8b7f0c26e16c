import os
import re

import pya

SCHEMATIC = "spice/tabrel_dac.spice"
GDS = "build/layout/tabrel_dac.gds"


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
top = layout.create_cell("tabrel_dac")

NUMBERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
LAYER = {name: layout.layer(*number) for name, number in NUMBERS.items()}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA = [None, "Via1", "Via2", "Via3", "Via4"]


# DRAWING HELPERS

def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, points, width):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
            max(x1, x2) + width / 2, max(y1, y2) + width / 2)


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
    found = [shape.dbbox() for shape in cell.shapes(LAYER[layer]).each() if not shape.is_text()]
    return sorted(found, key=lambda b: b.left)


# CHANNEL TRACKS
# Every net that leaves its group runs on a Metal3 track in the channel at y = 0 to 38.
# PMOS-side risers come down on Metal2 and NMOS-side risers come up on Metal4, so
# risers from the two sides never meet whatever their x.

TRACKS = ["vss", "iref", "vn", "vp", "vcp", "nref", "nfeed", "pref", "xp", "xn", "nt5", "pt5",
          "ntl", "ptl", "sp", "sn", "pg0", "pg1", "pg2", "pg3", "pg4", "ng0", "ng1", "ng2", "ng3",
          "ng4", "tpb0", "tpb1", "tpb2", "tpb3", "tpb4", "tpb5", "tp0", "tp1", "tp2", "tp3", "tp4",
          "tp5", "tn0", "tn1", "tn2", "tn3", "tn4", "tn5", "up", "upb", "dn", "dnb", "rstwe",
          "rstweb", "vref", "we", "avdd"]
PINS_ON_TRACKS = ["vss", "avdd", "iref", "vn", "we", "vref", "up", "upb", "dn", "dnb", "rstwe",
                  "rstweb"] + ["tp%d" % bit for bit in range(6)] + ["tn%d" % bit for bit in range(6)]
TRACK_Y = {net: 0.8 + 0.7 * index for index, net in enumerate(TRACKS)}
CHANNEL_TOP = 0.8 + 0.7 * len(TRACKS)
LEFT_EDGE = -3.0
span = {}


def riser(net, x, y, low=1):
    track = TRACK_Y[net]
    span.setdefault(net, [x, x])
    span[net] = [min(span[net][0], x), max(span[net][1], x)]
    if y > track:
        via(x, y, 1, 2)
        box("Metal2", x - 0.1, track - 0.15, x + 0.1, y)
        via(x, track, 2, 3, pad=0.3)
    else:
        via(x, y, low, 4)
        box("Metal4", x - 0.1, y, x + 0.1, track + 0.15)
        via(x, track, 3, 4, pad=0.3)


# TRANSISTOR WITH ITS CONTACTS
# Local frame: diffusion from y = 0 to the finger width, drains toward -y (the channel side),
# sources and the gate toward +y. flip mirrors the frame for the NMOS side.

def mos(name, x, y, flip=False, ng=None, rail=None):
    device = devices[name]
    kind = "nmosHV" if "nmos" in device["model"] else "pmosHV"
    ng = ng or int(device.get("ng", 1))
    width = microns(device["w"])
    length = microns(device["l"])
    cell = pcell(kind, {"w": "%.3fu" % width, "l": "%.3fu" % length, "ng": ng}, x, y, flip)
    finger = width / ng
    sign = -1 if flip else 1

    def local(layer, x1, y1, x2, y2):
        box(layer, x + x1, y + sign * y1, x + x2, y + sign * y2)

    strips = [(b.left + b.right) / 2 for b in shapes_of(cell, "Metal1")]
    gates = shapes_of(cell, "GatPoly")
    gate_x = strips[0] - 0.70
    local("GatPoly", strips[0] - 0.90, finger + 0.18, gates[-1].right, finger + 0.48)
    box("Cont", x + gate_x - 0.08, y + sign * (finger + 0.25), x + gate_x + 0.08, y + sign * (finger + 0.41))
    local("Metal1", gate_x - 0.13, finger + 0.13, gate_x + 0.13, finger + 0.53)

    source_x = strips[0] - 1.40
    for strip in strips[0::2]:
        local("Metal1", strip - 0.08, 0, strip + 0.08, finger + 1.10)
    local("Metal1", source_x - 0.2, finger + 0.80, strips[-1 - (len(strips) + 1) % 2] + 0.08, finger + 1.10)

    drain_x = strips[-1] + 0.75
    for strip in strips[1::2]:
        local("Metal1", strip - 0.08, -0.75, strip + 0.08, finger)
    local("Metal1", strips[1] - 0.08, -0.75, drain_x + 0.2, -0.45)

    drain, gate, source = device["nodes"][:3]
    pins = {"d": (drain, x + drain_x, y - sign * 0.60),
            "g": (gate, x + gate_x, y + sign * (finger + 0.33)),
            "s": (source, x + source_x, y + sign * (finger + 0.95))}
    if rail is not None and source in ("avdd", "vss"):
        box("Metal1", x + source_x - 0.15, y + sign * (finger + 0.95), x + source_x + 0.15, rail)
        del pins["s"]
    return {"pins": pins, "left": x + source_x - 0.2, "right": x + drain_x + 0.2,
            "far": y + sign * (finger + 1.15)}


def row(names, x, y, flip, rail, gap=0.8):
    placed = {}
    for name in names:
        device = devices[name]
        ng = 4 if name == "xmpr" else 2 if name == "xmnr" else None
        probe = mos(name, x + 2.0, y, flip, ng, rail)
        placed[name] = probe
        x = probe["right"] + gap
        for net, px, py in probe["pins"].values():
            riser(net, px, py)
    return x


# LONG-CHANNEL STACKS
# Horizontal strips of one finger each, sources on the left bar, gates joined in poly
# across the gaps between strips that share a gate, drains on risers at the right end.

def stack(kind, rows, x, y, upward, supply, gate_net, riser_x):
    sign = 1 if upward else -1
    tap = "ntap1" if kind == "pmosHV" else "ptap1"
    placed = []
    cursor = y
    for entry in rows:
        if entry[0] == "tap":
            height = 1.0 if tap == "ntap1" else 0.6
            bottom = cursor if upward else cursor - height
            pcell(tap, {"w": "%.2fu" % entry[1], "l": "%.2fu" % height}, x - 0.8, bottom)
            placed.append(("tap", bottom, height, 0))
            cursor += sign * (height + entry[2])
            continue
        net, width, length, gap = entry[:4]
        bottom = cursor if upward else cursor - width
        cell = pcell(kind, {"w": "%.3fu" % width, "l": "%.3fu" % length, "ng": 1}, x, bottom)
        strips = [(b.left + b.right) / 2 for b in shapes_of(cell, "Metal1")]
        placed.append((net, bottom, width, length, x + strips[1]) + entry[4:])
        cursor += sign * (width + gap)

    ordered = sorted(placed, key=lambda item: item[1])
    box("Metal1", x - 0.8, ordered[0][1], x + 0.23, ordered[-1][1] + ordered[-1][2])
    gate_lines = []
    for lower, upper in zip(ordered, ordered[1:]):
        if "tap" in (lower[0], upper[0]) or "dummy" in (lower[0], upper[0]):
            continue
        gap_low = lower[1] + lower[2]
        gap_high = upper[1]
        reach = min(lower[3], upper[3])
        box("GatPoly", x + 0.34, gap_low, x + 0.34 + reach, gap_high)
        middle = (gap_low + gap_high) / 2
        for step in range(int((reach - 2.0) // 4.0) + 1):
            contact(x + 1.34 + 4.0 * step, middle)
        box("Metal1", x + 1.1, middle - 0.13, x + 1.34 + 4.0 * int((reach - 2.0) // 4.0) + 0.24, middle + 0.13)
        gate_lines.append(middle)

    for index, item in enumerate(ordered):
        net = item[0]
        if net == "tap":
            continue
        bottom, width, length, drain = item[1], item[2], item[3], item[4]
        if net == "dummy":
            outward = item[5]
            edge = bottom if outward < 0 else bottom + width
            box("GatPoly", x + 0.34, edge, x + 0.34 + length, edge + outward * 0.62)
            for step in range(int((length - 2.0) // 4.0) + 1):
                contact(x + 1.34 + 4.0 * step, edge + outward * 0.40)
            box("Metal1", x - 0.8, edge + outward * 0.27, drain + 0.08, edge + outward * 0.53)
            box("Metal1", drain - 0.08, edge, drain + 0.08, edge + outward * 0.53)
            continue
        middle = bottom + width / 2
        column = riser_x[(net, length)]
        box("Metal1", drain - 0.08, middle - 0.15, column, middle + 0.15)
        riser(net, column, middle)
    return ordered, gate_lines


def join_gates(lines, x, net):
    box("Metal1", x - 0.15, min(lines), x + 0.15, max(lines))
    riser(net, x, min(lines, key=lambda line: abs(line)))


# PMOS STACK

def units(name, count):
    device = devices[name]
    width = microns(device["w"]) / count
    return (device["nodes"][0], round(width / 0.005) * 0.005, microns(device["l"]))


ref_p = units("xmpa_ref", 4)
src_p = units("xmpa_src", 4)
slice_p = [units(name, 1) for name in ("xmpb_ref", "xmpt5", "xmptl")]
dummy_p = ("dummy",) + ref_p[1:]
a, b = ref_p + (0.72,), src_p + (0.72,)
p_rows = [("tap", 92.0, 1.0)]
p_rows += [slice_p[0] + (1.0,), slice_p[1] + (1.0,), slice_p[2] + (1.5,)]
p_rows += [dummy_p + (0.72, -1), a, b, b, a, a, b, b, a, dummy_p + (2.0, 1), ("tap", 92.0, 0)]
p_base = CHANNEL_TOP + 1.6
p_risers = {("pref", ref_p[2]): 42.0, ("xp", src_p[2]): 43.0,
            ("pref", slice_p[0][2]): 91.0, ("pt5", slice_p[1][2]): 92.0, ("ptl", slice_p[2][2]): 93.0}
p_placed, p_gates = stack("pmosHV", p_rows, 0.0, p_base, True, "avdd", "vp", p_risers)
p_top = p_placed[-1][1] + p_placed[-1][2]
riser("avdd", -0.4, p_placed[0][1] + 0.5)
join_gates([line for line in p_gates if line < p_placed[4][1]], 10.0, "vp")
join_gates([line for line in p_gates if line > p_placed[4][1]], 10.0, "vp")


# NMOS STACK

ref_n = units("xmna_ref", 4)
feed_n = units("xmna_feed", 4)
sink_n = units("xmna_snk", 4)
slice_n = [units(name, 1) for name in ("xmnb_ref", "xmnt5", "xmntl", "xmnb_feed")]
n_reach = slice_n[0][2]  # the slices are the longest strips, so the risers and the switch row follow them
dummy_n = ("dummy",) + ref_n[1:]
a, b, c = ref_n + (0.72,), feed_n + (0.72,), sink_n + (0.72,)
n_rows = [("tap", n_reach + 2.0, 1.0)]
n_rows += [slice_n[0] + (1.0,), slice_n[1] + (1.0,), slice_n[2] + (1.0,), slice_n[3] + (1.5,)]
n_rows += [dummy_n + (0.72, 1), a, b, c, c, b, a, a, b, c, c, b, a, dummy_n + (2.0, -1), ("tap", n_reach + 2.0, 0)]
n_risers = {("nref", ref_n[2]): 82.0, ("nfeed", feed_n[2]): 83.0, ("xn", sink_n[2]): 84.0,
            ("nref", slice_n[0][2]): n_reach + 2.0, ("nt5", slice_n[1][2]): n_reach + 3.0,
            ("ntl", slice_n[2][2]): n_reach + 4.0, ("nfeed", slice_n[3][2]): n_reach + 5.0}
n_placed, n_gates = stack("nmosHV", n_rows, 0.0, -1.2, False, "vss", "vn", n_risers)
riser("vss", -0.4, n_placed[-1][1] + 0.3)
n_split = n_placed[-6][1]
join_gates([line for line in n_gates if line < n_split], 10.0, "vn")
join_gates([line for line in n_gates if line > n_split], 10.0, "vn")


# TRIM, CASCODE AND SWITCH ROWS

p_row = ["xmpc_ref", "xmpc_src", "xmps5", "xmpl4", "xmpl3", "xmpl2", "xmpl1", "xmpl0", "xmpldump",
         "xmps4", "xmps3", "xmps2", "xmps1", "xmps0", "xmpi5", "xmpi4", "xmpi3", "xmpi2", "xmpi1",
         "xmpi0", "xmnd4", "xmnd3", "xmnd2", "xmnd1", "xmnd0", "xmpu", "xmpus", "xmpr"]
n_row = ["xmnc_ref", "xmnc_feed", "xmnc_snk", "xmns5", "xmnl4", "xmnl3", "xmnl2", "xmnl1", "xmnl0",
         "xmnldump", "xmns4", "xmns3", "xmns2", "xmns1", "xmns0", "xmni5", "xmni4", "xmni3", "xmni2",
         "xmni1", "xmni0", "xmpd4", "xmpd3", "xmpd2", "xmpd1", "xmpd0", "xmnd", "xmnds", "xmnr"]

p_row_y = CHANNEL_TOP + 1.8
p_rail = p_row_y + 11.0
p_row_start = 97.0
p_row_end = row(p_row, p_row_start, p_row_y, False, p_rail + 0.5)
pcell("ntap1", {"w": "%.2fu" % (p_row_end - p_row_start + 2.0), "l": "1u"}, p_row_start - 1.0, p_rail)
riser("avdd", p_row_start, p_rail + 0.5)
box("Metal1", p_row_start - 0.2, p_rail, p_row_start + 0.2, p_rail + 0.5)

n_row_y = -1.8
n_rail = n_row_y - 9.6
n_row_start = n_reach + 10.0
n_row_end = row(n_row, n_row_start, n_row_y, True, n_rail - 0.3)
pcell("ptap1", {"w": "%.2fu" % (n_row_end - n_row_start + 2.0), "l": "0.6u"}, n_row_start - 1.0, n_rail - 0.6)
riser("vss", n_row_start, n_rail - 0.3)


# WELLS AND OXIDE

p_tap_left, p_tap_right = p_row_start - 1.0, p_row_end + 1.0
n_tap_left, n_tap_right = n_row_start - 1.0, n_row_end + 1.0
for layer, margin in (("NWell", 0.8), ("ThickGateOx", 0.5)):
    box(layer, -1.6, p_base - 1.2, 93.0, p_top + 1.0)
    box(layer, p_tap_left - margin, p_row_y - 1.2, p_tap_right + margin, p_rail + 1.0 + margin)
box("pSD", -0.18, p_placed[1][1] - 0.4, 89.86, p_top - 2.6)
n_bottom = n_placed[0][1]
box("ThickGateOx", -1.4, n_bottom - 0.5, n_reach + 3.5, -0.8)
box("ThickGateOx", n_tap_left - 0.5, n_rail - 1.1, n_tap_right + 0.5, n_row_y + 1.2)


# AMPLIFIER GATE
# The gate net g stays inside this group. Its Metal2 run from the input device to the
# auto-zero pair lies over vss Metal1 between vss Metal2 lines, and az and azb leave the
# pair as twin Metal2 lines with vss on their outer sides.

amp_x = n_row_end + 3.0
amp_rail = -13.2
xin = mos("xin", amp_x + 2.0, -3.0, True, rail=amp_rail)
pcell("ptap1", {"w": "26u", "l": "0.6u"}, amp_x, amp_rail - 0.3)
riser("vss", amp_x - 0.6, amp_rail)
box("Metal1", amp_x - 0.8, amp_rail - 0.15, amp_x + 0.9, amp_rail + 0.15)
gate_x, gate_y = xin["pins"]["g"][1:]
drain_x, drain_y = xin["pins"]["d"][1:]
label("x", "Metal1", drain_x, drain_y)
via(gate_x, gate_y, 1, 5)
box("TopVia1", gate_x - 0.21, gate_y - 0.21, gate_x + 0.21, gate_y + 0.21)
box("Metal5", gate_x - 0.35, gate_y - 0.35, gate_x + 0.35, gate_y + 0.35)

c2 = devices["xc2"]
c2_w, c2_l = microns(c2["w"]), microns(c2["l"])
c2_x, c2_y = amp_x + 27.0, -3.1 - c2_l
pcell("cmim", {"w": "%.2fu" % c2_w, "l": "%.2fu" % c2_l}, c2_x, c2_y)
box("TopMetal1", gate_x - 0.82, gate_y - 0.82, c2_x + 2.0, gate_y + 0.82)
box("Metal5", c2_x + c2_w / 2 - 1.0, c2_y + c2_l, c2_x + c2_w / 2 + 1.0, c2_y + c2_l + 2.0)
via(c2_x + c2_w / 2, c2_y + c2_l + 1.4, 4, 5)
riser("we", c2_x + c2_w / 2, c2_y + c2_l + 1.4, low=4)

pair_y = amp_rail - 2.7
gate_drop = 0.33  # az and azb gate pads below the pair; 0.5 and 0.7 um gave the same az and azb coupling into g
dummy_x = gate_x - 1.0
switch_x = dummy_x + 1.6
for name, origin in (("xdaz", dummy_x), ("xsaz", switch_x)):
    device = devices[name]
    pcell("nmosHV", {"w": device["w"], "l": device["l"], "ng": 1}, origin, pair_y)
    pad_y = pair_y - gate_drop
    box("GatPoly", origin + 0.34, pad_y - 0.22, origin + 0.79, pair_y)
    contact(origin + 0.565, pad_y)
    box("Metal1", origin + 0.435, pad_y - 0.18, origin + 0.695, pad_y + 0.18)
    box("Via1", origin + 0.47, pad_y - 0.095, origin + 0.66, pad_y + 0.095)
    box("Metal2", origin + 0.465, pad_y - 0.2, origin + 0.665, pad_y + 0.2)
bar_y = pair_y + 2.0  # the g bar that joins the pair's g terminals, 2 um up: azb couples 0.029 fF into g, not 0.036
for strip in (dummy_x + 0.15, dummy_x + 0.98, switch_x + 0.15):
    box("Metal1", strip - 0.08, pair_y, strip + 0.08, bar_y)
box("Metal1", dummy_x + 0.07, bar_y - 0.15, switch_x + 0.23, bar_y + 0.15)
via(gate_x, bar_y, 1, 2)
box("Metal2", gate_x - 0.15, bar_y, gate_x + 0.15, gate_y)
label("g", "Metal2", gate_x, (bar_y + gate_y) / 2)
box("Metal1", gate_x - 1.2, bar_y + 0.45, gate_x + 1.2, amp_rail)
for side in (-0.9, 0.9):
    box("Metal2", gate_x + side - 0.15, bar_y + 0.45, gate_x + side + 0.15, gate_y - 0.3)
    via(gate_x + side, bar_y + 0.65, 1, 2)

line_bottom = pair_y - 8.0
vout_x = switch_x + 4.2
box("Metal1", switch_x + 0.90, pair_y, switch_x + 1.06, pair_y + 0.9)
box("Metal1", switch_x + 0.90, pair_y + 0.6, vout_x + 0.2, pair_y + 0.9)
via(vout_x, pair_y + 0.75, 1, 2)
box("Metal2", vout_x - 0.15, line_bottom, vout_x + 0.15, pair_y + 0.75)
label("vout", "Metal2", vout_x, line_bottom + 0.5)
for net, x in (("azb", dummy_x + 0.565), ("az", switch_x + 0.565)):
    box("Metal2", x - 0.1, line_bottom, x + 0.1, pair_y - gate_drop)
    label(net, "Metal2", x, line_bottom + 0.5)
for x, side in ((dummy_x + 0.565 - 1.0, -0.9), (switch_x + 0.565 + 1.0, 0.9)):
    box("Metal2", x - 0.15, line_bottom, x + 0.15, bar_y + 0.75)
    box("Metal2", x, bar_y + 0.45, gate_x + side, bar_y + 0.75)
box("ThickGateOx", amp_x - 0.6, line_bottom, amp_x + 26.6, -1.8)


# LEVEL-SHIFT RESISTORS
# Each 500 um resistor is ten 50 um segments in series, which LVS merges back into one.

res_x = c2_x + c2_w + 4.0
segment = 50.0
res_y = -3.5 - segment - 0.41
ends = {}
for index in range(20):
    name = "xrn" if index < 10 else "xrp"
    device = devices[name]
    count = int(round(microns(device["l"]) / segment))
    x = res_x + 1.6 * index
    pcell("rhigh", {"w": device["w"], "l": "%.1fu" % (microns(device["l"]) / count), "b": 0}, x, res_y)
    local = index % 10
    if local < 9:
        head = res_y + segment + 0.28 if local % 2 == 0 else res_y - 0.28
        box("Metal1", x + 0.02, head - 0.13, x + 1.6 + 0.48, head + 0.13)
    if local in (0, 9):
        node = devices[name]["nodes"][0 if local == 0 else 1]
        riser(node, x + 0.25, res_y - 0.28)


# CHANNEL

for net in TRACKS:
    low, high = span.get(net, [0.0, 0.0])
    if net in PINS_ON_TRACKS:
        low = LEFT_EDGE
    box("Metal3", low - 0.2, TRACK_Y[net] - 0.15, high + 0.2, TRACK_Y[net] + 0.15)
    if net in PINS_ON_TRACKS:
        label(net, "Metal3", LEFT_EDGE + 0.2, TRACK_Y[net])


os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
