import os
import re

import pya

SCHEMATIC = "spice/tabrel_window.spice"
GDS = "build/layout/tabrel_window.gds"
LVS_SCHEMATIC = "build/layout/tabrel_window.spice"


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
top = layout.create_cell("tabrel_window")

NUMBERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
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
    top.shapes(layout.layer(NUMBERS[layer][0], 25)).insert(pya.DText(net, x, y))


def pcell(name, params, x, y, flip=False):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, flip, x, y)))
    return cell


def strips_of(cell):
    # the thin-oxide pmos PCell draws each Metal1 strip twice
    centres = {round((b.left + b.right) / 2, 3) for b in
               (shape.dbbox() for shape in cell.shapes(LAYER["Metal1"]).each() if not shape.is_text())}
    return sorted(centres)


# CHANNEL TRACKS
# Every net that leaves its device runs on a Metal3 track in the channel above y = 0.
# PMOS-side risers come down on Metal2 and NMOS-side risers come up on Metal4. The analog
# nets sit at the bottom over the left half, and the latch and WE gate nets at the top over
# the right half, which keeps vout and vmid clear of q, qn and the rstwe lines.

TRACKS = ["vout", "vmid", "vhi", "vlo", "vcn", "vn", "nref", "nsink", "th", "tl", "hs", "ls", "dh",
          "dl", "pd", "outh", "outl", "int", "vss", "avdd", "trip", "nand", "overb", "op", "over",
          "dvdd", "qp", "qs", "qn", "q", "wp", "wn", "bn", "bs", "rstwe_in", "rstweb_in", "rstwe",
          "rstweb"]
LEFT_PINS = ["vout", "vmid", "vcn", "vn", "int", "vss", "avdd"]
RIGHT_PINS = ["over", "dvdd", "rstwe_in", "rstweb_in", "rstwe", "rstweb"]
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
# Local frame: diffusion from y = 0 to the finger width, drain toward -y (the channel side),
# source and gate toward +y. flip mirrors the frame for the NMOS side.

def kind_of(model):
    if "hv" in model:
        return "nmosHV" if "nmos" in model else "pmosHV"
    return "nmos" if "nmos" in model else "pmos"


def transistor(model, width, length, nodes, x, y, flip, rails):
    cell = pcell(kind_of(model), {"w": "%.3fu" % width, "l": "%.3fu" % length, "ng": 1}, x, y, flip)
    sign = -1 if flip else 1

    def local(layer, x1, y1, x2, y2):
        box(layer, x + x1, y + sign * y1, x + x2, y + sign * y2)

    left, right = strips_of(cell)
    gate_right = left + 0.19 + length
    gate_x = left - 0.70
    local("GatPoly", left - 0.90, width + 0.18, gate_right, width + 0.48)
    box("Cont", x + gate_x - 0.08, y + sign * (width + 0.25), x + gate_x + 0.08, y + sign * (width + 0.41))
    local("Metal1", gate_x - 0.13, width + 0.13, gate_x + 0.13, width + 0.53)

    source_x = left - 1.40
    local("Metal1", left - 0.08, 0, left + 0.08, width + 1.10)
    local("Metal1", source_x - 0.2, width + 0.80, left + 0.08, width + 1.10)

    drain_x = right + 0.75
    local("Metal1", right - 0.08, -0.75, right + 0.08, width)
    local("Metal1", right - 0.08, -0.75, drain_x + 0.2, -0.45)

    drain, gate, source = nodes[:3]
    pins = {"d": (drain, x + drain_x, y - sign * 0.60),
            "g": (gate, x + gate_x, y + sign * (width + 0.33)),
            "s": (source, x + source_x, y + sign * (width + 0.95))}
    if source in rails:
        box("Metal1", x + source_x - 0.15, y + sign * (width + 0.95), x + source_x + 0.15, rails[source])
        del pins["s"]
    for net, px, py in pins.values():
        riser(net, px, py)
    return x + drain_x + 0.2


def unit(name, x, y, flip, rails, width=None, nodes=None):
    device = devices[name]
    width = width or microns(device["w"])
    return transistor(device["model"], width, microns(device["l"]), nodes or device["nodes"],
                      x + 2.0, y, flip, rails)


def row(entries, x, y, flip, rails, gap=0.8):
    for entry in entries:
        if isinstance(entry, str):
            x = unit(entry, x, y, flip, rails) + gap
        else:
            x = entry(x, y, flip, rails) + gap
    return x


# MATCHED QUADS
# Each device of a pair is split into two halves drawn ABBA, with a shorted dummy of the same
# size at each end.

def quad(first, second, dummies):
    def draw(x, y, flip, rails):
        half = microns(devices[first]["w"]) / 2
        order = [first, second, second, first]
        if dummies:
            order = ["dummy"] + order + ["dummy"]
        for name in order:
            if name == "dummy":
                model = devices[first]["model"]
                rail = "vss" if "nmos" in model else "avdd"
                x = transistor(model, half, microns(devices[first]["l"]), [rail, rail, rail],
                               x + 2.0, y, flip, rails) + 0.8
            else:
                x = unit(name, x, y, flip, rails, width=half) + 0.8
        return x - 0.8
    return draw


# LONG-CHANNEL STACKS
# Horizontal strips of one finger each, sources on the left bar, gates joined in poly
# across the gaps between strips, drains on risers at the right end.

def stack(kind, rows, x, y, upward, columns):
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
        placed.append((net, bottom, width, length, x + strips_of(cell)[1]) + entry[4:])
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
        steps = int((reach - 2.0) // 4.0) + 1
        for step in range(steps):
            contact(x + 1.34 + 4.0 * step, middle)
        box("Metal1", x + 1.1, middle - 0.13, x + 1.34 + 4.0 * (steps - 1) + 0.24, middle + 0.13)
        gate_lines.append(middle)

    for item in ordered:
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
        column = columns[net]
        box("Metal1", drain - 0.08, middle - 0.15, column, middle + 0.15)
        riser(net, column, middle)
    return ordered, gate_lines


def join_gates(lines, x, net):
    box("Metal1", x - 0.15, min(lines), x + 0.15, max(lines))
    riser(net, x, min(lines, key=abs))


def strip(name):
    device = devices[name]
    return (device["nodes"][0], microns(device["w"]), microns(device["l"]), 0.72)


def dummy(name, gap, outward):
    return ("dummy",) + strip(name)[1:3] + (gap, outward)


# THRESHOLD STRING
# Each 2090 um rppd is 44 segments of 47.5 um in series, which LVS merges back into one.
# xrhi is split in two halves on either side of xrlo, with a dummy segment at each end of the
# array, so both resistors share one centroid. All free ends are the lower heads.

SEGMENT = 47.5
PITCH = 0.9
res_x = 0.0
res_y = CHANNEL_TOP + 3.0
count = int(round(microns(devices["xrhi"]["l"]) / SEGMENT))
sections = [("dummy", 1), ("hi_a", count // 2), ("lo", count), ("hi_b", count // 2), ("dummy", 1)]
head_top = res_y + SEGMENT + 0.28
head_bottom = res_y - 0.28
lower_heads = {}
position = 0
for section, length in sections:
    first = position
    for local_index in range(length):
        x = res_x + PITCH * position
        pcell("rppd", {"w": devices["xrhi"]["w"], "l": "%.2fu" % SEGMENT, "b": 0}, x, res_y)
        if section == "dummy":
            box("Metal1", x + 0.02, head_bottom - 0.15, x + 0.48, head_top + 0.15)
            riser("vss", x + 0.25, head_bottom)
        elif local_index < length - 1:
            head = head_top if local_index % 2 == 0 else head_bottom
            box("Metal1", x + 0.02, head - 0.15, x + PITCH + 0.48, head + 0.15)
        position += 1
    lower_heads[section] = (res_x + PITCH * first + 0.25, res_x + PITCH * (position - 1) + 0.25)

link_y = head_bottom - 0.9
for x in (lower_heads["hi_a"][1], lower_heads["hi_b"][1]):
    box("Metal1", x - 0.15, link_y - 0.15, x + 0.15, head_bottom)
box("Metal1", lower_heads["hi_a"][1] - 0.15, link_y - 0.15, lower_heads["hi_b"][1] + 0.15, link_y + 0.15)
box("Metal1", lower_heads["lo"][1] - 0.23, head_bottom - 0.15, lower_heads["hi_b"][0] + 0.23, head_bottom + 0.15)
riser("vhi", lower_heads["hi_a"][0], head_bottom)
riser("vlo", lower_heads["lo"][0], head_bottom)
riser("vmid", lower_heads["hi_b"][0], head_bottom)
res_right = res_x + PITCH * position

# the segments sit closer than the pSD and EXTBlock spacing, so both are drawn as one piece
for layer in ("pSD", "EXTBlock"):
    box(layer, res_x - 0.2, res_y - 0.61, res_right - PITCH + 0.7, res_y + SEGMENT + 0.61)


# PMOS STACK
# xmpd among its three copies.

p_base = CHANNEL_TOP + 1.6
p_x = res_right + 4.0
p_long = microns(devices["xmpd"]["l"])
p_rows = [("tap", p_long + 2.0, 1.5), dummy("xmpd", 0.72, -1), strip("xmps1"), strip("xmps2"),
          strip("xmpd"), strip("xmps3"), dummy("xmpd", 2.0, 1), ("tap", p_long + 2.0, 0)]
p_columns = {"vhi": p_x + p_long + 2.0, "pd": p_x + p_long + 3.0}
p_placed, p_gates = stack("pmosHV", p_rows, p_x, p_base, True, p_columns)
riser("avdd", p_x - 0.4, p_placed[0][1] + 0.5)
join_gates(p_gates, p_x + p_long / 2, "pd")
p_stack_top = p_placed[-1][1] + p_placed[-1][2]
for layer, margin in (("NWell", 0.8), ("ThickGateOx", 0.5)):
    box(layer, p_x - 0.8 - margin, p_base - margin, p_x + p_long + 1.2 + margin, p_stack_top + margin)
box("pSD", p_x - 0.18, p_placed[1][1] - 0.4, p_x + p_long + 0.86, p_placed[-2][1] + p_placed[-2][2] + 0.4)


# NMOS STACK
# xmnrefm among its three copies, the two tails at the ends.

n_x = 0.0
n_long = microns(devices["xmnrefm"]["l"])
n_rows = [("tap", n_long + 2.0, 1.5), dummy("xmnrefm", 0.72, 1), strip("xmht"), strip("xmns1"),
          strip("xmns2"), strip("xmnrefm"), strip("xmns3"), strip("xmlt"), dummy("xmnrefm", 2.0, -1),
          ("tap", n_long + 2.0, 0)]
n_columns = {"hs": n_x + n_long + 2.0, "nsink": n_x + n_long + 3.0, "nref": n_x + n_long + 4.0,
             "ls": n_x + n_long + 5.0}
n_placed, n_gates = stack("nmosHV", n_rows, n_x, -1.2, False, n_columns)
riser("vss", n_x - 0.4, n_placed[-1][1] + 0.3)
join_gates(n_gates, n_x + n_long / 2, "vn")
n_stack_bottom = n_placed[0][1]
box("ThickGateOx", n_x - 1.4, n_stack_bottom - 0.5, n_x + n_long + 3.5, -0.7)


# NMOS ROW

n_row_y = -1.8
n_rail = n_row_y - 4.6
n_row_start = n_x + n_long + 8.0
n_analog = ["xmnref", "xmnsc", quad("xmh1", "xmh2", True), "xmhe", quad("xml1", "xml2", True), "xmle"]
n_logic = ["xman", "xmbn", "xmon", "xmon2", "xmcs", "xmck", "xmce", "xmqn", "xmwn1", "xmwn2",
           "xmsn1", "xmsn2", "xmgn", "xmgbn"]
n_row_end = row(n_analog + n_logic, n_row_start, n_row_y, True, {"vss": n_rail - 0.3})
pcell("ptap1", {"w": "%.2fu" % (n_row_end - n_row_start + 1.0), "l": "0.6u"}, n_row_start - 0.5, n_rail - 0.6)
riser("vss", n_row_start, n_rail - 0.3)
box("Metal1", n_row_start - 0.2, n_rail - 0.3, n_row_start + 0.2, n_rail)
box("ThickGateOx", n_row_start - 1.0, n_rail - 1.1, n_row_end + 1.0, n_row_y + 1.2)

# thin-oxide inverter NMOS, clear of the thick-oxide marker
lv_n_start = n_row_end + 3.0
lv_n_end = row(["xmln"], lv_n_start, n_row_y, True, {"vss": n_rail - 0.3})
pcell("ptap1", {"w": "%.2fu" % (lv_n_end - lv_n_start + 1.0), "l": "0.6u"}, lv_n_start - 0.5, n_rail - 0.6)
riser("vss", lv_n_start, n_rail - 0.3)
box("Metal1", lv_n_start - 0.2, n_rail - 0.3, lv_n_start + 0.2, n_rail)


# PMOS ROW

p_row_y = CHANNEL_TOP + 1.8
p_rail = p_row_y + 4.0
p_row_start = p_x + p_long + 8.0
p_analog = [quad("xmhl1", "xmhl2", False), "xmhu", "xmhk", quad("xmll1", "xmll2", False), "xmlu", "xmlk"]
p_logic = ["xmap", "xmbp", "xmci", "xmct", "xmcq", "xmqp", "xmcapq", "xmcapqn", "xmwp1", "xmwp2",
           "xmsp1", "xmsp2", "xmgp", "xmgbp"]


def well_row(entries, start, net, thick=True):
    end = row(entries, start, p_row_y, False, {net: p_rail + 0.5})
    pcell("ntap1", {"w": "%.2fu" % (end - start + 1.0), "l": "1u"}, start - 0.5, p_rail)
    riser(net, start, p_rail + 0.5)
    box("Metal1", start - 0.2, p_rail, start + 0.2, p_rail + 0.5)
    layers = (("NWell", 0.8), ("ThickGateOx", 0.5)) if thick else (("NWell", 0.8),)
    for layer, margin in layers:
        box(layer, start - 0.5 - margin, p_row_y - 1.2, end + 0.5 + margin, p_rail + 1.0 + margin)
    return end


p_row_end = well_row(p_analog + p_logic, p_row_start, "avdd")

# dvdd wells for the NOR and the output inverter
d_row_start = p_row_end + 6.0
d_row_end = well_row(["xmop", "xmoq"], d_row_start, "dvdd")
lv_p_start = d_row_end + 6.0
lv_p_end = well_row(["xmlp"], lv_p_start, "dvdd", thick=False)


# CHANNEL

left_edge = min(res_x, n_x) - 3.0
right_edge = max(lv_p_end, lv_n_end) + 2.0
for net in TRACKS:
    low, high = span[net]
    if net in LEFT_PINS:
        low = left_edge
    if net in RIGHT_PINS:
        high = right_edge
    box("Metal3", low - 0.2, TRACK_Y[net] - 0.15, high + 0.2, TRACK_Y[net] + 0.15)
    if net in LEFT_PINS:
        label(net, "Metal3", left_edge + 0.2, TRACK_Y[net])
    if net in RIGHT_PINS:
        label(net, "Metal3", right_edge - 0.2, TRACK_Y[net])


# LVS SCHEMATIC
# The schematic's wire capacitors stand for wiring that is drawn here, and LVS refuses ideal
# elements, so the netlist that LVS compares against is written without them.

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
with open(LVS_SCHEMATIC, "w") as netlist:
    for line in open(SCHEMATIC):
        if not re.match(r"cw\w+ ", line, re.I):
            netlist.write(line)
