"""Writes a synthesised control, as Yosys's JSON, as a SPICE subcircuit of kit cells."""
import argparse
import json
import re
import sys


class NetlistError(ValueError):
    pass


def kit_ports(spice_text):
    """The port order of every subcircuit in a SPICE library."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+\S+)*(?:\n\+[^\n]*)*)", spice_text):
        words = match[2].replace("\n+", " ").split()
        ports[match[1]] = [word for word in words if "=" not in word]
    return ports


def node_names(module):
    """A SPICE node for every bit: ports by name (buses as name_index), the rest numbered."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}_{index}"
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = re.sub(r"\W", "_", name if len(net["bits"]) == 1 else f"{name}_{index}").strip("_")
    return names


def write(design, top, library, supply=("VDD", "VSS")):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the design has no module {top}")
    module = modules[top]
    names = node_names(module)

    def node(bit):
        if bit in ("0", "1"):
            raise NetlistError("a constant reached a cell pin; map ties to cells first")
        if bit in ("x", "z"):
            raise NetlistError("an undriven bit reached a cell pin")
        return names.get(bit, f"n{bit}")

    pins = []
    for name, port in module["ports"].items():
        pins += [names[bit] for bit in port["bits"]]
    if len(set(pins)) != len(pins):
        raise NetlistError("two ports share one net; put buffers on the outputs first (insbuf)")
    lines = [f".subckt {top} {' '.join(pins)} {' '.join(supply)}"]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in library:
            raise NetlistError(f"{instance} is a {kind}, which the kit's SPICE library does not hold")
        nodes = []
        for pin in library[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(supply[pin == "VSS"])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"{instance}.{pin} has {len(bits)} bits")
                nodes.append(node(bits[0]))
            else:
                raise NetlistError(f"{instance} leaves the pin {pin} of {kind} open")
        label = re.sub(r"\W", "_", instance).strip("_")
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.netlist")
    parser.add_argument("json")
    parser.add_argument("library")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            design = json.load(handle)
        with open(args.library) as handle:
            library = kit_ports(handle.read())
        text = write(design, args.top, library)
    except (OSError, json.JSONDecodeError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f"* Written by tabrel/netlist.py from {args.json}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
