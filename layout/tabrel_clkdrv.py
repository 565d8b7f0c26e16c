import os
import re

import pya

SCHEMATIC = "spice/tabrel_clkdrv.spice"
GDS = "build/layout/tabrel_clkdrv.gds"
DRAWN_SCHEMATIC = "build/layout/tabrel_clkdrv.spice"


# SCHEMATIC SIZES

def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", value)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subcircuits(path):
    text = open(path).read().replace("\n+", " ")
    found, current = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            current[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], **params}
    return found


subcircuits = read_subcircuits(SCHEMATIC)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

NUMBERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}
LAYER = {name: layout.layer(*number) for name, number in NUMBERS.items()}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4"]
VIA = [None, "Via1", "Via2", "Via3"]
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


# DRAWING HELPERS

PCELLS = {}


def pcell_of(device):
    params = {"w": "%.3fu" % microns(device["w"]), "l": "%.3fu" % microns(device["l"]), "ng": "1"}
    key = (device["model"], params["w"], params["l"])
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(KINDS[device["model"]], "SG13_dev", params)
    return PCELLS[key]


def gate_left(device):
    """Gate edge from the left of the diffusion; narrow fingers are drawn with wider contact heads."""
    cell = pcell_of(device)
    gate = max((s.dbbox() for s in cell.shapes(LAYER["GatPoly"]).each()), key=lambda b: b.area())
    return gate.left - cell.dbbox_per_layer(LAYER["Activ"]).left


class Mos:
    """A placed PCell with its two diffusion strips and its gate, in the drawing cell's frame."""

    def __init__(self, sheet, device, x, y, mirror):
        cell = pcell_of(device)
        activ = cell.dbbox_per_layer(LAYER["Activ"])
        if mirror:
            trans = pya.DCplxTrans(1, 180, True, x + activ.right, y)
        else:
            trans = pya.DCplxTrans(1, 0, False, x - activ.left, y)
        sheet.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        strips = {(b.left, b.bottom, b.right, b.top) for b in
                  (s.dbbox() for s in cell.shapes(LAYER["Metal1"]).each() if not s.is_text())}
        strips = sorted((trans * pya.DBox(*b) for b in strips), key=lambda b: b.left)
        self.left, self.right = strips[0], strips[-1]
        self.gate = trans * max((s.dbbox() for s in cell.shapes(LAYER["GatPoly"]).each()), key=lambda b: b.area())
        self.activ = trans * activ
        self.nodes = device["nodes"]


class Sheet:
    def __init__(self, name):
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, points, width):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
                     max(x1, x2) + width / 2, max(y1, y2) + width / 2)

    def via(self, x, y, low, high, pad=0.30):
        for level in range(low, high + 1):
            size = pad if level in (low, high) else 0.38  # a lone middle pad must meet the 0.144 um2 minimum area
            self.box(METAL[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for level in range(low, high):
            self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, net, layer, x, y):
        self.cell.shapes(layout.layer(NUMBERS[layer][0], 25)).insert(pya.DText(net, x, y))

    def pcell(self, name, params, x, y):
        cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell.cell_index(), pya.DTrans(x, y)))

    def mos(self, device, x, y, mirror=False):
        return Mos(self, device, x, y, mirror)

    def strip_to(self, strip, y):
        self.box("Metal1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))

    def join(self, lower, upper):
        joined = pya.DBox(min(lower.left, upper.left), lower.bottom, max(lower.right, upper.right), upper.top)
        self.box("Metal1", joined.left, joined.bottom, joined.right, joined.top)
        return joined

    def pad_x(self, gate_left, gate_right, avoid):
        if avoid.left > gate_right:
            return min(gate_left + 0.15, avoid.left - 0.33)
        return max(gate_right - 0.15, avoid.right + 0.33)

    def pad(self, cx, y, reach, gate_left, gate_right):
        if gate_right - gate_left > 0.3:
            gate_left, gate_right = max(gate_left, cx - 0.15), min(gate_right, cx + 0.15)
        self.box("GatPoly", gate_left, reach, gate_right, y)
        self.box("GatPoly", cx - 0.15, y - 0.15, cx + 0.15, y + 0.15)
        self.box("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        self.box("Metal1", cx - 0.14, y - 0.17, cx + 0.14, y + 0.17)
        return cx

    def gate_pad(self, mos, y, avoid):
        gate = mos.gate
        cx = self.pad_x(gate.left, gate.right, avoid)
        reach = gate.bottom if y < gate.bottom else gate.top
        return self.pad(cx, y, reach, gate.left, gate.right)

    def bridge(self, lower, upper, y, avoid):
        left = max(lower.gate.left, upper.gate.left)
        right = min(lower.gate.right, upper.gate.right)
        self.box("GatPoly", left, lower.gate.top, right, upper.gate.bottom)
        cx = self.pad_x(left, right, avoid)
        return self.pad(cx, y, y, left, right)


# LEVEL SHIFTER
# Mirror image about x = 0: the f side (xmna, xmpf, xmno, xmpo) on the left, the t side on
# the right. xmnz sits on the axis. The cross-coupling lines are Metal2 runs of equal length
# and equal jogs, one 0.5 um above and one 0.5 um below the PMOS gate pads.

SHIFT_HALF = 4.4
SHIFT_TOP = 6.8
SHIFT_BOTTOM = -5.9
OUTER = 2.55


def draw_shifter():
    sheet = Sheet("tabrel_clkdrv_shift")
    d = subcircuits["tabrel_clkdrv_shift"]
    n_y, p_y = 0.0, 3.0

    # HV rows
    mna = sheet.mos(d["xmna"], -2.13, n_y, mirror=True)
    mnz = sheet.mos(d["xmnz"], -0.565, n_y)
    mnb = sheet.mos(d["xmnb"], 1.0, n_y)
    mno = sheet.mos(d["xmno"], -OUTER - 1.13, n_y, mirror=True)
    mnob = sheet.mos(d["xmnob"], OUTER, n_y)
    mpf = sheet.mos(d["xmpf"], -2.13, p_y, mirror=True)
    mpt = sheet.mos(d["xmpt"], 0.19, p_y)
    mpo = sheet.mos(d["xmpo"], -OUTER - 1.08, p_y, mirror=True)
    mpob = sheet.mos(d["xmpob"], OUTER, p_y)

    # LV input inverter, gates aligned on x = 0
    mlp = sheet.mos(d["xmlp"], -0.405, -4.0)
    mln = sheet.mos(d["xmln"], -0.405 + gate_left(d["xmlp"]) - gate_left(d["xmln"]), -2.5)

    # RAILS
    sheet.pcell("ptap1", {"w": "%.2fu" % (2 * SHIFT_HALF - 0.4), "l": "0.6u"}, -SHIFT_HALF + 0.2, -1.5)
    sheet.box("Metal1", -SHIFT_HALF, -1.33, SHIFT_HALF, -1.07)
    sheet.pcell("ntap1", {"w": "%.2fu" % (2 * SHIFT_HALF - 0.4), "l": "1u"}, -SHIFT_HALF + 0.2, 5.2)
    sheet.box("Metal1", -SHIFT_HALF, 5.23, SHIFT_HALF, 6.17)
    sheet.pcell("ntap1", {"w": "%.2fu" % (2 * SHIFT_HALF - 0.4), "l": "1u"}, -SHIFT_HALF + 0.2, -5.6)
    sheet.box("Metal1", -SHIFT_HALF, -5.57, SHIFT_HALF, -4.63)
    for strip in (mna.right, mnz.left, mnb.left, mno.right, mnob.left, mln.left):
        sheet.strip_to(strip, -1.2)
    for strip in (mpf.right, mpt.left, mpo.right, mpob.left):
        sheet.strip_to(strip, 5.3)
    sheet.strip_to(mlp.left, -4.7)

    # DRAINS
    sheet.join(mna.left, mpf.left)
    sheet.join(mnb.right, mpt.right)
    out_join = sheet.join(mno.left, mpo.left)
    outb_join = sheet.join(mnob.right, mpob.right)
    ab_join = sheet.join(mlp.right, mln.right)

    # OUTPUT INVERTER GATES
    line_y = 1.25
    left_pad = sheet.bridge(mno, mpo, line_y, out_join)
    right_pad = sheet.bridge(mnob, mpob, line_y, outb_join)
    f_x = mna.left.center().x
    t_x = mnb.right.center().x
    sheet.box("Metal1", left_pad, line_y - 0.15, f_x, line_y + 0.15)
    sheet.box("Metal1", t_x, line_y - 0.15, right_pad, line_y + 0.15)

    # CROSS-COUPLED PAIR
    pad_y = p_y - 0.45
    pad_f = sheet.gate_pad(mpf, pad_y, mpf.left)  # gate t
    pad_t = sheet.gate_pad(mpt, pad_y, mpt.right)  # gate f
    sheet.via(pad_f, pad_y, 1, 2)
    sheet.via(pad_t, pad_y, 1, 2)
    sheet.via(f_x, pad_y + 0.5, 1, 2)
    sheet.wire("Metal2", [(f_x, pad_y + 0.5), (pad_t, pad_y + 0.5), (pad_t, pad_y)], 0.2)
    sheet.via(t_x, pad_y - 0.5, 1, 2)
    sheet.wire("Metal2", [(t_x, pad_y - 0.5), (pad_f, pad_y - 0.5), (pad_f, pad_y)], 0.2)

    # INPUT PAIR, RESET PULL-DOWN
    low_y = -0.4
    pad_a = sheet.gate_pad(mna, low_y, mna.right)
    pad_ab = sheet.gate_pad(mnb, low_y, mnb.left)
    pad_k = sheet.gate_pad(mnz, low_y, mnz.left)
    z_x = mnz.right.center().x
    sheet.via(z_x, n_y + 0.15, 1, 2)
    sheet.via(t_x, n_y + 0.15, 1, 2)
    sheet.wire("Metal2", [(z_x, n_y + 0.15), (t_x, n_y + 0.15)], 0.2)
    sheet.via(pad_k, low_y, 1, 3)

    lv_y = -3.1
    pad_lv = sheet.bridge(mlp, mln, lv_y, ab_join)
    ab_x = ab_join.center().x
    sheet.via(pad_lv, lv_y, 1, 2)
    sheet.via(pad_a, low_y, 1, 2)
    sheet.wire("Metal2", [(pad_lv, lv_y), (pad_a, lv_y)], 0.2)
    sheet.wire("Metal2", [(pad_a, SHIFT_BOTTOM + 0.1), (pad_a, low_y)], 0.2)
    sheet.via(ab_x, -2.35, 1, 2)
    sheet.via(pad_ab, low_y, 1, 2)
    sheet.wire("Metal2", [(ab_x, -2.35), (pad_ab, -2.35), (pad_ab, low_y)], 0.2)

    # OUTPUTS
    out_x = out_join.center().x
    outb_x = outb_join.center().x
    for x in (out_x, outb_x):
        sheet.via(x, 3.9, 1, 2)
        sheet.box("Metal2", x - 0.15, 3.9, x + 0.15, SHIFT_TOP)

    # WELLS AND OXIDE
    sheet.box("NWell", -SHIFT_HALF, 2.38, SHIFT_HALF, 6.44)
    sheet.box("NWell", -SHIFT_HALF, -5.84, SHIFT_HALF, -3.39)
    sheet.box("pSD", -OUTER - 1.26, p_y - 0.4, OUTER + 1.26, 4.6)

    # The avdd tap stays out of the oxide, which would otherwise want 0.62 um of well around it.
    # The oxide box covers the PCells' own oxide, which reaches 0.62 um past the PMOS diffusion.
    sheet.box("ThickGateOx", -SHIFT_HALF, -1.8, SHIFT_HALF, 4.9)

    ports = {"a": (pad_a, SHIFT_BOTTOM + 0.3), "k": (pad_k, low_y), "out": (out_x, SHIFT_TOP),
             "outb": (outb_x, SHIFT_TOP)}
    return sheet, ports


# DELAY CELL
# Two starved stages with restoring inverters, PMOS row below the NMOS row. The thick-oxide
# loads sit above the vss rail, their drains on m and n, which come up on Metal2.

DELAY_LEFT = -0.4
DELAY_RIGHT = 14.0


def draw_delay():
    sheet = Sheet("tabrel_clkdrv_delay")
    d = subcircuits["tabrel_clkdrv_delay"]
    p_y, n_y, gap_y = 0.0, 1.5, 0.9

    def stage(p_name, n_name, x):
        p = sheet.mos(d[p_name], x, p_y)
        n = sheet.mos(d[n_name], x + gate_left(d[p_name]) - gate_left(d[n_name]), n_y)
        return p, n

    stages = []
    x = 0.0
    for p_name, n_name in (("xmp1", "xmn1"), ("xmp2", "xmn2"), ("xmp3", "xmn3"), ("xmp4", "xmn4")):
        p, n = stage(p_name, n_name, x)
        stages.append((p, n))
        x = max(p.activ.right, n.activ.right) + 0.5

    # RAILS
    sheet.pcell("ntap1", {"w": "%.2fu" % (DELAY_RIGHT - DELAY_LEFT - 0.4), "l": "1u"}, DELAY_LEFT + 0.2, -1.6)
    sheet.box("Metal1", DELAY_LEFT, -1.57, DELAY_RIGHT, -0.63)
    sheet.pcell("ptap1", {"w": "%.2fu" % (DELAY_RIGHT - DELAY_LEFT - 0.4), "l": "0.6u"}, DELAY_LEFT + 0.2, 2.45)
    sheet.box("Metal1", DELAY_LEFT, 2.62, DELAY_RIGHT, 2.88)

    pads, drains = [], []
    for p, n in stages:
        sheet.strip_to(p.left, -0.7)
        sheet.strip_to(n.left, 2.65)
        drain = sheet.join(p.right, n.right)
        pads.append(sheet.bridge(p, n, gap_y, drain))
        drains.append(drain.center().x)
    for index in range(3):
        sheet.box("Metal1", drains[index] - 0.08, gap_y - 0.15, pads[index + 1], gap_y + 0.15)

    # LOAD GATES
    cap_y = 3.8
    for name, node in (("xmc", 0), ("xmc2", 2)):
        tap_x = (drains[node] + pads[node + 1]) / 2
        cap = sheet.mos(d[name], tap_x + 0.15 - pcell_of(d[name]).dbbox_per_layer(LAYER["Activ"]).width(), cap_y, mirror=True)
        sheet.strip_to(cap.left, 2.7)
        middle = cap.gate.center().x
        sheet.pad(middle, cap_y - 0.4, cap.gate.bottom, cap.gate.left, cap.gate.right)
        sheet.box("Metal1", middle - 0.14, 2.7, middle + 0.14, cap_y - 0.4)
        drain_x = cap.right.center().x
        sheet.via(drain_x, cap_y + 0.4, 1, 2)
        sheet.via(tap_x, gap_y, 1, 2)
        sheet.wire("Metal2", [(tap_x, gap_y), (tap_x, cap_y + 0.4), (drain_x, cap_y + 0.4)], 0.3)

    # PORTS
    sheet.via(pads[0], gap_y, 1, 3)
    out_x = drains[3]
    sheet.via(out_x, n_y + 0.15, 1, 3)

    # WELLS AND OXIDE
    sheet.box("NWell", DELAY_LEFT, -1.84, DELAY_RIGHT, 0.31)
    sheet.box("pSD", -0.18, p_y - 0.3, stages[3][0].activ.right + 0.18, p_y + 0.6)
    sheet.box("ThickGateOx", DELAY_LEFT, 2.15, DELAY_RIGHT, 7.4)
    return sheet, {"a": (pads[0], gap_y), "y": (out_x, n_y + 0.15)}


shifter, shifter_ports = draw_shifter()
delay, delay_ports = draw_delay()
top = Sheet("tabrel_clkdrv")
devices = subcircuits["tabrel_clkdrv"]

LEFT_EDGE = -2.0
BOTTOM_EDGE = -2.0
ROW_Y = 13.7  # shifter row above the delay band, clear of the load gates' oxide by the well rules
TOP_EDGE = ROW_Y + SHIFT_TOP


# DELAY BAND

delay_x = {"xdi1": 0.4, "xdi2": 14.8, "xdi3": 29.2, "xdi4": 49.4, "xdrw": 63.8, "xdrp": 78.2}
for name, x in delay_x.items():
    top.place(delay, x, 0.0)


def delay_port(name, port):
    x, y = delay_ports[port]
    return delay_x[name] + x, y


# NAND AND INVERTER
# Same rows as the delay cells, each gate in a 5.8 um slot of the band: int's between xdi3
# and xdi4, the plate reset's after xdrp. The second column is mirrored so that the series
# node and the NAND output each sit on one side.

def draw_nand(nand_x, names):
    p1, n1, p2, n2, p_inv, n_inv = (devices[name] for name in names)
    gp1 = top.mos(p1, nand_x, 0.0)
    gn1 = top.mos(n1, nand_x + gate_left(p1) - gate_left(n1), 1.5)
    gp2 = top.mos(p2, nand_x + 1.31, 0.0, mirror=True)
    gn2 = top.mos(n2, nand_x + 1.31, 1.5, mirror=True)
    ip = top.mos(p_inv, nand_x + 2.62, 0.0)
    inv = top.mos(n_inv, nand_x + 2.62 + gate_left(p_inv) - gate_left(n_inv), 1.5)

    left, right = nand_x - 1.4, nand_x + 4.4
    top.pcell("ntap1", {"w": "5.40u", "l": "1u"}, left + 0.2, -1.6)
    top.pcell("ptap1", {"w": "5.40u", "l": "0.6u"}, left + 0.2, 2.45)
    top.box("Metal1", left, -1.57, right, -0.63)
    top.box("Metal1", left, 2.62, right, 2.88)
    top.box("NWell", left, -1.84, right, 0.31)
    top.box("pSD", nand_x - 0.18, -0.3, ip.activ.right + 0.18, 0.6)
    for strip in (gp1.left, gp2.right, ip.left):
        top.strip_to(strip, -0.7)
    for strip in (gn2.right, inv.left):
        top.strip_to(strip, 2.65)
    nand_out = top.join(gp1.right, gn1.right)
    top.box("Metal1", gp1.right.left, gp1.right.bottom, gp2.left.right, gp1.right.top)
    for strip in (gn1.left, gn2.left):
        top.strip_to(strip, 2.2)
    top.box("Metal1", gn1.left.left, 2.0, gn2.left.right, 2.2)
    inverter_out = top.join(ip.right, inv.right)

    pad_first = top.bridge(gp1, gn1, 0.9, nand_out)
    pad_second = top.bridge(gp2, gn2, 0.9, gp2.left)
    pad_n = top.bridge(ip, inv, 0.9, inverter_out)
    nand_x_out = nand_out.center().x
    top.via(nand_x_out, 0.15, 1, 2)
    top.via(pad_n, 0.9, 1, 2)
    top.wire("Metal2", [(nand_x_out, 0.15), (pad_n, 0.15), (pad_n, 0.9)], 0.2)
    top.via(pad_first, 0.9, 1, 3)
    top.via(pad_second, 0.9, 1, 3)
    out_x = inverter_out.center().x
    top.via(out_x, 1.65, 1, 4)
    return pad_first, pad_second, out_x


pad_i, pad_d3, int_a_x = draw_nand(44.6, ("xmgp1", "xmgn1", "xmgp2", "xmgn2", "xmip", "xmin"))
pad_d1, pad_d4, rstp_nd_x = draw_nand(93.6, ("xmrp1", "xmrn1", "xmrp2", "xmrn2", "xmrip", "xmrin"))


# DELAY CHAIN

for source, target in (("xdi1", "xdi2"), ("xdi2", "xdi3")):
    (x1, y1), (x2, y2) = delay_port(source, "y"), delay_port(target, "a")
    top.wire("Metal3", [(x1, y1), (x2, y1), (x2, y2)], 0.3)
x1, y1 = delay_port("xdi3", "y")
top.wire("Metal3", [(x1, y1), (pad_d3, y1), (pad_d3, 0.9)], 0.3)
x1, y1 = delay_port("xdi1", "a")
top.wire("Metal3", [(x1, y1), (x1, -0.8), (pad_i, -0.8), (pad_i, 0.9)], 0.3)
x2, y2 = delay_port("xdi4", "a")
top.wire("Metal3", [(pad_d3, 0.9), (pad_d3, -0.8), (x2, -0.8), (x2, y2)], 0.3)

# PLATE RESET INPUTS
# The Metal3 lane at y = -0.8 carries int_i, int_d3 and int_d4 in turn, so their spans must
# stay apart if a cell moves.

x1, y1 = delay_port("xdi4", "y")
top.wire("Metal3", [(x1, y1), (x1, -0.8), (pad_d4, -0.8), (pad_d4, 0.9)], 0.3)
x1, y1 = delay_port("xdrp", "y")
top.wire("Metal3", [(x1, y1), (pad_d1, y1), (pad_d1, 0.9)], 0.3)


# SHIFTER ROW

shifters = [("xsint", "int_a", "int", "intb"), ("xsrw", "rstwe_nd", "rstweb", "rstwe"),
            ("xsrp", "rstp_nd", "rstpb", "rstp"), ("xsaz", "az_ni", "azb", "az"),
            ("xsup", "up_i", "up", "upb"), ("xsdn", "dn_i", "dn", "dnb"), ("xsstb", "stb_i", "stb", "stbb")]
shifter_x = {}
for index, (name, *_) in enumerate(shifters):
    shifter_x[name] = SHIFT_HALF + 2 * SHIFT_HALF * index
    top.place(shifter, shifter_x[name], ROW_Y)
ROW_END = 2 * SHIFT_HALF * len(shifters)


def shifter_port(name, port):
    x, y = shifter_ports[port]
    return shifter_x[name] + x, ROW_Y + y


# INPUTS
# Inputs come up from the bottom edge on Metal4. The three delayed inputs climb to Metal3
# tracks over the shifters' LV inverters and run back to their shifters.

inputs = [("int_i", delay_port("xdi1", "a")), ("rstwe_ni", delay_port("xdrw", "a")),
          ("rstp_ni", delay_port("xdrp", "a"))]
for name, net, *_ in shifters[3:]:
    x, y = shifter_port(name, "a")
    top.via(x, y, 2, 4)
    inputs.append((net, (x, y)))
for net, (x, y) in inputs:
    if net in ("int_i", "rstwe_ni", "rstp_ni"):
        top.via(x, y, 3, 4, pad=0.38)
    top.box("Metal4", x - 0.15, BOTTOM_EDGE, x + 0.15, y)
    top.label(net, "Metal4", x, BOTTOM_EDGE + 0.2)

tracks = [("xsint", (int_a_x, 1.65), 8.7), ("xsrw", delay_port("xdrw", "y"), 9.3),
          ("xsrp", (rstp_nd_x, 1.65), 9.9)]
for name, (x, y), track in tracks:
    if name == "xsrw":
        top.via(x, y, 3, 4, pad=0.38)  # the delay cell's port stops at Metal3
    top.box("Metal4", x - 0.15, y, x + 0.15, track)
    top.via(x, track, 3, 4)
    target_x, _ = shifter_port(name, "a")
    top.wire("Metal3", [(x, track), (target_x, track)], 0.3)
    top.via(target_x, track, 2, 3)


# OUTPUTS

for name, _, out, outb in shifters:
    for port, net in (("out", out), ("outb", outb)):
        x, y = shifter_port(name, port)
        top.box("Metal2", x - 0.15, y - 0.4, x + 0.15, y)
        top.label(net, "Metal2", x, y - 0.2)


# DVDD DETECTOR
# The stack, the feedback device and the two buffers share the shifters' rows and rails.
# kn and k leave on Metal3, kb on Metal2.

detector = ["xmfb", "xms1", "xms2", "xms3", "xms4", "xms5", "xmk1p", "xmk2p"]
x = ROW_END + 1.4
placed = {}
for name in detector:
    placed[name] = top.mos(devices[name], x, ROW_Y + 3.0)
    x = placed[name].activ.right + 0.5
DETECTOR_END = x + 0.3
chain = detector[:6]
for left, right in zip(chain, chain[1:] + ["xmk1p"]):
    top.box("Metal1", placed[left].right.left, placed[left].right.bottom, placed[right].left.right, placed[left].right.top)
for strip in (placed["xmfb"].left, placed["xms5"].right, placed["xmk1p"].left, placed["xmk2p"].left):
    top.strip_to(strip, ROW_Y + 5.3)

pad_y = ROW_Y + 2.55
for name in chain[1:]:
    mos = placed[name]
    cx = mos.gate.left + 0.15
    top.pad(cx, pad_y, mos.gate.bottom, mos.gate.left, mos.gate.right)
    top.strip_to(mos.left, pad_y - 0.17)
    top.box("Metal1", mos.left.left, pad_y - 0.17, cx, pad_y + 0.17)

kn_x = placed["xmfb"].right.center().x
kb_x = placed["xmk1p"].right.center().x
k_x = placed["xmk2p"].right.center().x


def under(name, drain_x):
    offset = placed_offset(devices[name])
    return top.mos(devices[name], drain_x - offset, ROW_Y)


def placed_offset(device):
    cell = pcell_of(device)
    strips = [s.dbbox() for s in cell.shapes(LAYER["Metal1"]).each() if not s.is_text()]
    return max(b.center().x for b in strips) - cell.dbbox_per_layer(LAYER["Activ"]).left


md = under("xmd", kn_x)
mk1n = under("xmk1n", kb_x)
mk2n = under("xmk2n", k_x)
top.join(md.right, placed["xmfb"].right)
top.join(mk1n.right, placed["xmk1p"].right)
top.join(mk2n.right, placed["xmk2p"].right)
for mos in (md, mk1n, mk2n):
    top.strip_to(mos.left, ROW_Y - 1.2)
low_y = ROW_Y - 0.4
pad_d = top.gate_pad(md, low_y, md.left)
pad_k1n = top.gate_pad(mk1n, low_y, mk1n.left)
pad_k2n = top.gate_pad(mk2n, low_y, mk2n.left)
pad_fb = top.gate_pad(placed["xmfb"], pad_y, placed["xmfb"].right)
pad_k1p = top.gate_pad(placed["xmk1p"], pad_y, placed["xmk1p"].right)
pad_k2p = top.gate_pad(placed["xmk2p"], pad_y, placed["xmk2p"].right)

kn_y = ROW_Y + 1.25
top.via(kn_x, kn_y, 1, 3)
top.via(pad_k1p, pad_y, 1, 3)
top.via(pad_k1n, low_y, 1, 3)
top.wire("Metal3", [(kn_x, kn_y), (pad_k1n, kn_y), (pad_k1n, low_y)], 0.3)
top.wire("Metal3", [(pad_k1p, kn_y), (pad_k1p, pad_y)], 0.3)

kb_y = ROW_Y + 1.85
top.via(kb_x, kb_y, 1, 2)
for x, y in ((pad_fb, pad_y), (pad_k2p, pad_y), (pad_k2n, low_y)):
    top.via(x, y, 1, 2)
top.wire("Metal2", [(pad_fb, pad_y), (pad_fb, kb_y), (pad_k2n, kb_y), (pad_k2n, low_y)], 0.2)
top.wire("Metal2", [(pad_k2p, kb_y), (pad_k2p, pad_y)], 0.2)

k_y = ROW_Y + 3.15
jog_x = ROW_END + 0.6
top.via(k_x, k_y, 1, 3)
first_k, _ = shifter_port("xsint", "k")
top.wire("Metal3", [(k_x, k_y), (k_x, ROW_Y + 4.5), (jog_x, ROW_Y + 4.5), (jog_x, low_y), (first_k, low_y)], 0.3)

dvdd_y = ROW_Y - 5.1
top.box("Metal1", ROW_END, ROW_Y - 5.57, pad_d + 0.3, ROW_Y - 4.63)
top.via(pad_d, dvdd_y, 1, 2)
top.via(pad_d, low_y, 1, 2)
top.wire("Metal2", [(pad_d, dvdd_y), (pad_d, low_y)], 0.2)

top.pcell("ptap1", {"w": "%.2fu" % (DETECTOR_END - ROW_END - 0.6), "l": "0.6u"}, ROW_END + 0.2, ROW_Y - 1.5)
top.pcell("ntap1", {"w": "%.2fu" % (DETECTOR_END - ROW_END - 0.4), "l": "1u"}, ROW_END + 0.2, ROW_Y + 5.2)
top.box("Metal1", ROW_END, ROW_Y - 1.33, DETECTOR_END, ROW_Y - 1.07)
top.box("Metal1", ROW_END, ROW_Y + 5.23, DETECTOR_END, ROW_Y + 6.17)
top.box("NWell", ROW_END, ROW_Y + 2.38, DETECTOR_END, ROW_Y + 6.44)
top.box("pSD", ROW_END + 1.22, ROW_Y + 2.6, placed["xmk2p"].activ.right + 0.18, ROW_Y + 4.6)
top.box("ThickGateOx", ROW_END, ROW_Y - 1.8, DETECTOR_END, ROW_Y + 4.9)


# OXIDE OVER THE TAP ROWS

top.box("ThickGateOx", -0.4, 2.15, 98.4, 7.4)
top.box("ThickGateOx", -0.4, ROW_Y - 1.8, ROW_END, ROW_Y + 4.9)


# SUPPLIES
# Rails run out to the left edge; Metal2 straps there join the two vss rails and the two
# dvdd rails.

rails = {"vss": [(ROW_Y - 1.33, ROW_Y - 1.07), (2.62, 2.88)], "dvdd": [(ROW_Y - 5.57, ROW_Y - 4.63), (-1.57, -0.63)],
         "avdd": [(ROW_Y + 5.23, ROW_Y + 6.17)]}
for net, spans in rails.items():
    for low, high in spans:
        top.box("Metal1", LEFT_EDGE, low, 0.0, high)
    top.label(net, "Metal1", LEFT_EDGE + 0.1, (spans[0][0] + spans[0][1]) / 2)
for net, x in (("vss", -1.5), ("dvdd", -0.8)):
    ends = [(low + high) / 2 for low, high in rails[net]]
    for y in ends:
        top.via(x, y, 1, 2)
    top.box("Metal2", x - 0.15, min(ends), x + 0.15, max(ends))



# LVS SCHEMATIC
# The schematic's wire capacitor on k stands for wiring that is now drawn and extracted, so the
# netlist that LVS compares against leaves it out.

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
with open(SCHEMATIC) as source, open(DRAWN_SCHEMATIC, "w") as drawn:
    drawn.writelines(line for line in source if not line.lower().startswith("ck "))
