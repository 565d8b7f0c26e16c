import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")
OTHER_MODELS = ("cap_cmim",)
AREA_KEYS = ("ad", "as", "pd", "ps")
FLOAT_RESISTOR = re.compile(r"^rfloat", re.I)


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def same(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-30)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def line(self):
        values = " ".join(f"{key}={format_number(value)}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {values}".rstrip()


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: dict = field(default_factory=dict)
    floating: list = field(default_factory=list)
    elements: int = 0


def format_number(value):
    return f"{value:.6g}"


# PARSING

def parse(text):
    """Reads Magic's flat netlist of one cell: MOS, resistor and MIM instances, wiring capacitors and the
    1e15 ohm resistors that Magic puts on floating nets."""
    if "written by tabrel.reduce" in text.split("\n", 1)[0]:
        raise NetlistError("the netlist is already reduced")
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line[0] in "*$":
            continue
        if line[0] == "+":
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not lines:
        raise NetlistError("the netlist is empty")

    header = lines[0].split()
    if header[0].lower() != ".subckt" or len(header) < 3:
        raise NetlistError("the netlist does not open with .subckt")
    if lines[-1].split()[0].lower() != ".ends":
        raise NetlistError("the netlist does not close with .ends")
    netlist = Netlist(header[1], header[2:])
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            netlist.devices.append(instance(words))
        elif kind == "C":
            if len(words) != 4:
                raise NetlistError(f"garbled capacitor: {line}")
            value = number(words[3])
            if value < 0:
                raise NetlistError(f"negative capacitor: {line}")
            add_capacitor(netlist.capacitors, words[1], words[2], value)
            netlist.elements += 1
        elif kind == "R" and FLOAT_RESISTOR.match(words[0]) and len(words) == 4:
            netlist.floating.append(words[1])
        else:
            raise NetlistError(f"unexpected line: {line}")
    if not netlist.devices:
        raise NetlistError("the netlist holds no device")
    return netlist


def instance(words):
    positional = [word for word in words[1:] if "=" not in word]
    pairs = [word for word in words[1:] if "=" in word]
    if not positional:
        raise NetlistError(f"garbled instance: {' '.join(words)}")
    model = positional[-1]
    nodes = positional[:-1]
    expected = 4 if model in MOS_MODELS else 3 if model in RESISTOR_MODELS else 2 if model in OTHER_MODELS else None
    if expected is None:
        raise NetlistError(f"unknown device {model} in {words[0]}")
    if len(nodes) != expected:
        raise NetlistError(f"{words[0]}: {model} takes {expected} nodes, not {len(nodes)}")
    params = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        if not key or not value:
            raise NetlistError(f"{words[0]}: garbled parameter {pair!r}")
        params[key.lower()] = number(value)
    if model in MOS_MODELS and params.get("m", 1) != 1:
        raise NetlistError(f"{words[0]}: m is not 1")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{words[0]}: no w or l")
    return Device(words[0], nodes, model, params)


def add_capacitor(capacitors, a, b, value):
    if a == b:
        return
    key = (a, b) if a < b else (b, a)
    capacitors[key] = capacitors.get(key, 0.0) + value


# PARALLEL DEVICES

def merge_parallel(devices):
    """Joins MOS devices with the same gate, bulk, channel nets, model, length and finger width into one
    with the widths, fingers and junction areas summed. A device that faces the other way has its
    drain and source areas exchanged first. Dummies with every terminal on one net are dropped."""
    groups = {}
    merged = []
    for device in devices:
        if device.model not in MOS_MODELS:
            merged.append(device)
            continue
        drain, gate, source, bulk = device.nodes
        if drain == gate == source == bulk:
            continue
        fingers = device.params.get("ng", 1)
        key = (device.model, gate, bulk, frozenset((drain, source)), round(device.params["l"] * 1e12),
               round(device.params["w"] / fingers * 1e12),
               tuple(sorted((k, v) for k, v in device.params.items() if k not in ("w", "ng", *AREA_KEYS))))
        params = dict(device.params)
        if key in groups:
            first = groups[key]
            if first.nodes[0] != drain:
                params["ad"], params["as"] = params.get("as", 0.0), params.get("ad", 0.0)
                params["pd"], params["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
            first.params["w"] += params["w"]
            first.params["ng"] = first.params.get("ng", 1) + fingers
            for area in AREA_KEYS:
                first.params[area] = first.params.get(area, 0.0) + params.get(area, 0.0)
            continue
        copy = Device(device.name, list(device.nodes), device.model, params)
        groups[key] = copy
        merged.append(copy)
    return merged


# SERIES RESISTORS

def merge_series(netlist, protected):
    """Joins chains of resistor segments of one model, width and bulk whose inner nets reach nothing
    but the two segments and capacitors. The lengths add up. Each inner net's capacitance goes to the
    chain's two ends in proportion to its place along the chain, and a capacitor between an inner net
    and its own chain's end is dropped."""
    others = defaultdict(int)
    for device in netlist.devices:
        terminals = device.nodes if device.model not in RESISTOR_MODELS else device.nodes[2:]
        for node in terminals:
            others[node] += 1
    resistors = [d for d in netlist.devices if d.model in RESISTOR_MODELS]
    ends = defaultdict(list)
    for resistor in resistors:
        for node in resistor.nodes[:2]:
            ends[node].append(resistor)

    def kind(resistor):
        return resistor.model, round(resistor.params["w"] * 1e12), resistor.nodes[2], resistor.params.get("b", 0)

    def inner(node):
        return (node not in protected and others[node] == 0 and len(ends[node]) == 2
                and kind(ends[node][0]) == kind(ends[node][1]) and ends[node][0] is not ends[node][1]
                and ends[node][0].params.get("b", 0) == 0)

    def extend(segment, node, taken):
        segments, nets = [], []
        while inner(node):
            following = ends[node][0] if ends[node][1] is segment else ends[node][1]
            if id(following) in taken:
                break
            taken.add(id(following))
            nets.append(node)
            segments.append(following)
            node = following.nodes[1] if following.nodes[0] == node else following.nodes[0]
            segment = following
        return segments, nets, node

    used = set()
    kept = [d for d in netlist.devices if d.model not in RESISTOR_MODELS]
    moved = {}
    for resistor in resistors:
        if id(resistor) in used:
            continue
        used.add(id(resistor))
        left, left_nets, left_end = extend(resistor, resistor.nodes[0], used)
        right, right_nets, right_end = extend(resistor, resistor.nodes[1], used)
        chain = left[::-1] + [resistor] + right
        nets = [left_end] + left_nets[::-1] + right_nets + [right_end]
        if len(chain) == 1:
            kept.append(resistor)
            continue
        length = sum(segment.params["l"] for segment in chain)
        along = 0.0
        for segment, net in zip(chain, nets[1:-1]):
            along += segment.params["l"]
            moved[net] = ((nets[0], 1 - along / length), (nets[-1], along / length))
        params = dict(chain[0].params)
        params["l"] = length
        kept.append(Device(chain[0].name, [nets[0], nets[-1], chain[0].nodes[2]], chain[0].model, params))

    capacitors = {}
    for (a, b), value in netlist.capacitors.items():
        for net_a, share_a in moved.get(a, ((a, 1.0),)):
            for net_b, share_b in moved.get(b, ((b, 1.0),)):
                add_capacitor(capacitors, net_a, net_b, value * share_a * share_b)
    netlist.devices = kept
    netlist.capacitors = capacitors
    netlist.floating = [net for net in netlist.floating if net not in moved]


# CAPACITORS

def net_capacitance(capacitors, ground):
    """Sum over the nets other than ground of each net's capacitance to every other net."""
    total = 0.0
    for (a, b), value in capacitors.items():
        total += value * ((a != ground) + (b != ground))
    return total


def lump(capacitors, threshold, ground, keep):
    """Moves each capacitor under the threshold that touches no kept net to ground on both its nets,
    so that every net keeps its total capacitance."""
    kept = {}
    for (a, b), value in capacitors.items():
        if value >= threshold or a in keep or b in keep or ground in (a, b):
            add_capacitor(kept, a, b, value)
        else:
            add_capacitor(kept, a, ground, value)
            add_capacitor(kept, b, ground, value)
    return kept


# WHOLE REDUCTION

def reduce(netlist, threshold, ground, keep):
    if ground not in netlist.ports:
        raise NetlistError(f"the ground net {ground} is not a port of {netlist.name}")
    before = net_capacitance(netlist.capacitors, ground)
    devices_before = len(netlist.devices)
    capacitors_before = netlist.elements or len(netlist.capacitors)
    netlist.devices = merge_parallel(netlist.devices)
    merge_series(netlist, set(netlist.ports) | set(keep))
    series_after = net_capacitance(netlist.capacitors, ground)
    netlist.capacitors = lump(netlist.capacitors, threshold, ground, set(keep))
    after = net_capacitance(netlist.capacitors, ground)
    used = {node for device in netlist.devices for node in device.nodes}
    used |= {node for pair in netlist.capacitors for node in pair}
    netlist.floating = [net for net in netlist.floating if net in used]
    return {"devices_before": devices_before, "devices_after": len(netlist.devices),
            "capacitors_before": capacitors_before, "capacitors_after": len(netlist.capacitors),
            "capacitance_before": before, "capacitance_series": series_after, "capacitance_after": after}


def write(netlist, summary):
    lines = [f"* {netlist.name}, written by tabrel.reduce from Magic's extracted netlist; do not edit",
             f"* devices {summary['devices_before']} -> {summary['devices_after']}, "
             f"capacitors {summary['capacitors_before']} -> {summary['capacitors_after']}, "
             f"net capacitance {summary['capacitance_before'] * 1e15:.2f} fF -> "
             f"{summary['capacitance_after'] * 1e15:.2f} fF",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += [device.line() for device in netlist.devices]
    for index, ((a, b), value) in enumerate(sorted(netlist.capacitors.items())):
        lines.append(f"C{index} {a} {b} {format_number(value)}")
    for index, net in enumerate(netlist.floating):
        lines.append(f"Rfloat{index} {net} 0 1e15")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.reduce")
    parser.add_argument("netlist", type=Path, help="Magic's netlist from signoff extract")
    parser.add_argument("--layout", type=Path, required=True, help="the layout it was extracted from")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--threshold", default="0.1f", help="capacitors under this go to ground")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--keep", nargs="+", default=[], help="nets whose every capacitor is kept")
    parser.add_argument("--least", type=float, default=0.99, help="share of the net capacitance to keep")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.exists() or not args.layout.exists():
            raise NetlistError(f"missing {args.netlist if not args.netlist.exists() else args.layout}")
        if args.netlist.stat().st_mtime < args.layout.stat().st_mtime:
            raise NetlistError(f"{args.netlist} is older than {args.layout}: extract again")
        netlist = parse(args.netlist.read_text())
        missing = [net for net in args.keep if net not in netlist.ports]
        if missing:
            raise NetlistError(f"kept nets that are no ports: {' '.join(missing)}")
        summary = reduce(netlist, number(args.threshold), args.ground, args.keep)
        if summary["capacitance_after"] < args.least * summary["capacitance_before"]:
            raise NetlistError(f"only {summary['capacitance_after'] / summary['capacitance_before']:.1%} "
                               f"of the net capacitance is left")
    except NetlistError as error:
        print(f"tabrel.reduce: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(write(netlist, summary))
    print(f"{args.out}: {summary['devices_before']} -> {summary['devices_after']} devices, "
          f"{summary['capacitors_before']} -> {summary['capacitors_after']} capacitors, "
          f"{summary['capacitance_after'] / summary['capacitance_before']:.2%} of the net capacitance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
