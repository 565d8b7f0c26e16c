import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from tabrel.codes import ideal_code
from tabrel.readcodes import RecordError, offset_and_gain, parse

INPUTS_NA = {"minus": -150.0, "zero": 0.0, "plus": 150.0}
GAIN, OSR = 1, 256
IREF_NA = 200.0
TRIM_MID, TRIM_TOP = 32, 63
TRIM_STEP_NA = 0.5
SAME_DRAW = 1e-4
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|no such variable|unable to open|is not a valid|could not find", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", re.I | re.M)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)
NEEDED = ("code_measured", "iplus_na", "iminus_na", "residue_codes", "last_decision")
PROBES = {"plus": ("PLUS_SHUNT_CURRENT", "sg13_hv_pmos", "sp"), "minus": ("MINUS_SHUNT_CURRENT", "sg13_hv_nmos", "sn")}
DAC_PATH = "xchannel.xdut.xdac"
RETRY_OPTION = ".option chgtol=1e-14"
STALLED = re.compile(r"timestep too small", re.I)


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


def subcircuit(netlist_text, name):
    """The device lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return [line.split() for line in match[1].split("\n") if line.strip() and line.strip()[0] not in "*$"]


def shunt_probes(netlist_text):
    """Current probes of the DAC's two shunt switches, found by their nets, so that renamed
    extracted devices are found as well as the schematic's."""
    devices = subcircuit(netlist_text, "tabrel_dac")
    probes = {}
    for polarity, (_, model, node) in PROBES.items():
        found = [words[0] for words in devices
                 if len(words) >= 6 and words[5].lower() == model and {words[1].lower(), words[3].lower()} == {"vref", node}]
        if len(found) != 1:
            raise BenchError(f"tabrel_dac has {len(found)} {model} devices between vref and {node}, not one")
        probes[polarity] = f"@n.{DAC_PATH}.{found[0].lower()}.n{model}[ids]"
    return probes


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


def number(values, key, name):
    if key not in values:
        raise BenchError(f"{name}: the log has no {key}")
    try:
        value = float(values[key])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"{name}: {key} '{values[key]}' is not a number")
    return value


def check_log(text, name):
    """The figures of one conversion from its ngspice log; any error or failed measure is fatal."""
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{name}: ngspice reported: {failures[0][:160]}")
    if failed := FAILED_MEASURE.findall(text):
        raise BenchError(f"{name}: the measure {failed[0]} failed")
    values = dict(VALUE.findall(text))
    figures = {key: number(values, key, name) for key in NEEDED}
    if figures["code_measured"] != int(figures["code_measured"]):
        raise BenchError(f"{name}: code_measured {figures['code_measured']} is not a whole number")
    if figures["last_decision"] not in (0.0, 1.0):
        raise BenchError(f"{name}: last_decision {figures['last_decision']} is neither 0 nor 1")
    return figures


def fine_code(figures):
    """The code with the unbalanced charge of the last edge added: code - d_last + residue is the
    input's ideal code to a small fraction of a count."""
    return figures["code_measured"] - figures["last_decision"] + figures["residue_codes"]


def same_draw(runs):
    """Every process of one sample must draw the same devices: their DAC currents agree."""
    for key in ("iplus_na", "iminus_na"):
        values = [figures[key] for figures in runs.values()]
        low, high = min(values), max(values)
        if low <= 0 or (high - low) / low > SAME_DRAW:
            raise BenchError(f"{key} differs between the processes of one sample ({low:.6g} to {high:.6g})")


def trim_code(current_na):
    """The code that brings a source from its current at mid-scale to the nominal Iref."""
    return TRIM_MID + round((IREF_NA - current_na) / TRIM_STEP_NA)


def range_in_hand_pct(current_na):
    """Trim range left beyond the correction that the source needs, in percent of Iref."""
    needed = (IREF_NA - current_na) / IREF_NA * 100
    top = (TRIM_TOP - TRIM_MID) * TRIM_STEP_NA / IREF_NA * 100
    bottom = TRIM_MID * TRIM_STEP_NA / IREF_NA * 100
    return top - needed if needed >= 0 else bottom + needed


def start(place, lines):
    (place / "run.sp").write_text("\n".join(lines))
    log = open(place / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT), log


def convert(place, deck, retry_deck):
    """Runs one conversion to its end; one that stops with "timestep too small" runs once
    more at the default charge tolerance, with the same draw. Returns the log and whether
    it was rerun."""
    process, log = start(place, deck)
    process.wait()
    log.close()
    text = (place / "run.log").read_text(errors="replace")
    retried = bool(STALLED.search(text))
    if retried:
        (place / "run.log").rename(place / "stalled.log")
        process, log = start(place, retry_deck)
        process.wait()
        log.close()
        text = (place / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{place.name}: ngspice exited with {process.returncode}")
    return text, retried


def run_inputs(deck, root, header, netlist, folder, pdk_root):
    """Runs the three conversions one after another, so that the bench holds one core, as
    every other bench does."""
    netlist_text = Path(netlist).read_text()
    body_lines = inline(deck, root, cell_names(netlist_text))
    title, body = body_lines[0], "\n".join(line for line in body_lines[1:] if line.strip().lower() != ".end")
    for polarity, probe in shunt_probes(netlist_text).items():
        body = body.replace(PROBES[polarity][0], probe)
    figures, retries = {}, 0
    for name, current in INPUTS_NA.items():
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        deck_lines = [f"{title} ({name})", f".include {header}", f".include {netlist}",
                      f".include {Path(pdk_root) / KIT_CELLS}", cosim_links(body, place),
                      f".param iin={current}n", ".end", ""]
        text, retried = convert(place, deck_lines, [*deck_lines[:2], RETRY_OPTION, *deck_lines[2:]])
        retries += retried
        figures[name] = check_log(text, name)
    return figures, retries


def report(figures):
    """The bench's printed figures from the three conversions of one corner or sample."""
    same_draw(figures)
    records = parse("".join(f"{name} {GAIN} {OSR} {INPUTS_NA[name]:g} {int(values['code_measured'])}\n"
                            for name, values in figures.items()))
    offset, gain = offset_and_gain(records, "zero", "minus", "plus")
    fine = {name: fine_code(values) for name, values in figures.items()}
    ideal = {name: ideal_code(GAIN, OSR, INPUTS_NA[name]) for name in figures}
    fine_offset = fine["zero"] - ideal["zero"]
    fine_gain = ((fine["plus"] - fine["minus"]) / (ideal["plus"] - ideal["minus"]) - 1) * 100
    iplus, iminus = figures["zero"]["iplus_na"], figures["zero"]["iminus_na"]
    lines = [f"code_{name} = {int(values['code_measured'])}" for name, values in figures.items()]
    lines += [f"fine_{name} = {fine[name]:.4f}" for name in figures]
    lines += [f"offset_untrimmed_codes = {offset:.4f}",
              f"gain_error_untrimmed_pct = {gain:.4f}",
              f"offset_untrimmed_fine_codes = {fine_offset:.4f}",
              f"gain_error_untrimmed_fine_pct = {fine_gain:.4f}",
              f"iplus_na = {iplus:.4f}",
              f"iminus_na = {iminus:.4f}",
              f"imbalance_pct = {(iplus - iminus) / IREF_NA * 100:.4f}",
              f"trim_p_arithmetic = {trim_code(iplus)}",
              f"trim_n_arithmetic = {trim_code(iminus)}",
              f"trim_range_in_hand_pct = {min(range_in_hand_pct(iplus), range_in_hand_pct(iminus)):.4f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.trim")
    parser.add_argument("deck", help="the deck of one conversion, with .param iin for its input")
    args = parser.parse_args(argv)
    try:
        needed = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")}
        if missing := [name for name, value in needed.items() if not value]:
            raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
        figures, retries = run_inputs(args.deck, Path.cwd(), needed["SIGNOFF_HEADER"], needed["SIGNOFF_NETLIST"],
                                      needed["SIGNOFF_DIR"], needed["PDK_ROOT"])
        lines = report(figures) + [f"retried_conversions = {retries}"]
    except (BenchError, RecordError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
