import math
import re
import subprocess
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|no such variable|unable to open|is not a valid|could not find", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", re.I | re.M)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)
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


def start(place, lines):
    (place / "run.sp").write_text("\n".join(lines))
    log = open(place / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT), log


def convert(place, deck, retry_deck):
    """Runs one deck to its end; where a retry deck is given, a run that stops with "timestep
    too small" runs once more from it, with the same draw. Returns the log and whether it was
    rerun."""
    process, log = start(place, deck)
    process.wait()
    log.close()
    text = (place / "run.log").read_text(errors="replace")
    retried = retry_deck is not None and bool(STALLED.search(text))
    if retried:
        (place / "run.log").rename(place / "stalled.log")
        process, log = start(place, retry_deck)
        process.wait()
        log.close()
        text = (place / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{place.name}: ngspice exited with {process.returncode}")
    return text, retried


def log_values(text, name):
    """Every "name = value" of a log, the last one kept; errors and failed measures are fatal."""
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{name}: ngspice reported: {failures[0][:160]}")
    if failed := FAILED_MEASURE.findall(text):
        raise BenchError(f"{name}: the measure {failed[0]} failed")
    return dict(VALUE.findall(text))
