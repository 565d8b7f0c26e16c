"""Trim bench: converts at the trim condition on the corner's transistors and prints the figures.

The trim search is not built yet, so both trims stay at 32 and the figures are the untrimmed
offset and gain error. The three inputs run as three ngspice processes, each in its own
folder, because one G=1, OSR=256 conversion takes about ten CPU minutes.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tabrel.readcodes import RecordError, offset_and_gain, parse

INPUTS_NA = {"minus": -150.0, "zero": 0.0, "plus": 150.0}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|no such variable|unable to open|is not a valid|could not find", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", re.I | re.M)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


class BenchError(RuntimeError):
    pass


def inline(path, root, cells, seen=()):
    """The deck's lines with project includes read in, $ROOT resolved, and listed cells' files left out,
    since the sign-off netlist brings those cells."""
    path = Path(path)
    if path in seen:
        return []
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match[1]).resolve()
        if target.stem in cells:
            continue
        if not target.exists():
            raise BenchError(f"{path}: the included file {match[1]} does not exist")
        lines += inline(target, root, cells, (*seen, path))
    return lines


def cell_names(netlist_text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}


def cosim_links(body, folder):
    """ngspice lowers the case of a sim_args path, so each co-simulation image is linked into the run folder."""

    def link(match):
        image = Path(match[2])
        if not image.exists():
            raise BenchError(f"the co-simulation image {image} is not built (make cosim)")
        place = folder / image.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(image)
        return f'{match[1]}./{place.name}"'

    return re.sub(r'(?im)^(\.model\b.*sim_args\s*=\s*\[\s*")([^"]+)"', link, body)


def check_log(text, name):
    """The code of one conversion from its ngspice log; any error or failed measure is fatal."""
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{name}: ngspice reported: {failures[0][:160]}")
    if failed := FAILED_MEASURE.findall(text):
        raise BenchError(f"{name}: the measure {failed[0]} failed")
    values = dict(VALUE.findall(text))
    if "code_measured" not in values:
        raise BenchError(f"{name}: the log has no code_measured")
    return values["code_measured"]


def run_inputs(deck, root, header, netlist, folder, pdk_root):
    netlist_text = Path(netlist).read_text()
    body_lines = inline(deck, root, cell_names(netlist_text))
    title, body = body_lines[0], "\n".join(line for line in body_lines[1:] if line.strip().lower() != ".end")
    runs = {}
    for name, current in INPUTS_NA.items():
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        text = "\n".join([f"{title} ({name})", f".include {header}", f".include {netlist}",
                          f".include {Path(pdk_root) / KIT_CELLS}", cosim_links(body, place),
                          f".param iin={current}n", ".end", ""])
        (place / "run.sp").write_text(text)
        log = open(place / "run.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT), log)
    records = []
    for name, (process, log) in runs.items():
        process.wait()
        log.close()
        text = (Path(folder) / name / "run.log").read_text(errors="replace")
        if process.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {process.returncode}")
        records.append(f"{name} 1 256 {INPUTS_NA[name]:g} {check_log(text, name)}")
    return "\n".join(records) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.trim")
    parser.add_argument("deck", help="the deck of one conversion, with .param iin for its input")
    args = parser.parse_args(argv)
    try:
        if os.environ.get("SIGNOFF_SEED"):
            raise BenchError("the trim search is not built, so a mismatch sample has no trim codes to convert with")
        needed = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")}
        if missing := [name for name, value in needed.items() if not value]:
            raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
        text = run_inputs(args.deck, Path.cwd(), needed["SIGNOFF_HEADER"], needed["SIGNOFF_NETLIST"],
                          needed["SIGNOFF_DIR"], needed["PDK_ROOT"])
        Path(needed["SIGNOFF_DIR"], "codes.txt").write_text(text)
        records = parse(text)
        offset, gain = offset_and_gain(records, "zero", "minus", "plus")
    except (BenchError, RecordError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, (_, _, _, code) in records.items():
        print(f"code_{name} = {code}")
    print(f"offset_untrimmed_codes = {offset:.4f}")
    print(f"gain_error_untrimmed_pct = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
