"""Parameters of the channel model from block runs and from the channel netlist itself, at one
corner or mismatch sample."""
import math
import re
from pathlib import Path

from tabrel.spice import (KIT_CELLS, PROBES, BenchError, cell_names, convert, inline, log_values, number,
                          shunt_probes)

TRIM_CODES = (32, 33, 34, 36, 40, 48, 0, 63)
TRIM_LINE = re.compile(r"^trim (\d+) iplus_na (\S+) iminus_na (\S+)", re.M)

# Block runs and the figures that the model takes from each.
BLOCKS = {
    "stability": ("bench/stability.sp", ("ugf_integrate_khz", "dc_gain_db", "sat_margin_low_mv",
                                         "sat_margin_high_mv")),
    "dac": ("bench/block/dac.sp", ("q_up_fc", "q_dn_fc", "rst_ohm")),
    "integrator": ("bench/block/integrator.sp", ("release_fc",)),
    "leakage": ("bench/block/leakage.sp", ("leak_we_1v2_pa", "leak_we_1v5_pa", "leak_we_1v8_pa")),
    "comparator": ("bench/block/comparator_offset.sp", ("offset_mv",)),
    "noise": ("bench/noise.sp", ("density_1k_pa",)),
    "window": ("bench/block/window.sp", ("trip_high_mv", "trip_low_mv", "clamp_delay_ns")),
}

# Electrode of every bench, and the model's estimates of the amplifier's own capacitances.
# The stability bench takes its saturation margins at vmid +/- 0.75 V.
SWING_TESTED_V = 0.75
ELECTRODE = {"cdl": 100e-12, "rs": 10e3, "rct": 100e6}
CGATE, COUT = 200e-15, 80e-15

# WE leakage is taken at the vref of the conversion decks (bench/single.spice) from the
# leakage bench's points across the pin's range.
VREF_V = 1.5
LEAKAGE_POINTS_V = {"leak_we_1v2_pa": 1.2, "leak_we_1v5_pa": 1.5, "leak_we_1v8_pa": 1.8}


def trim_condition(header_text):
    """The corner's header at 27 C, 3.3 V and a 1.2 V logic supply, with its process and draw."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+", ".temp 27", header_text)
    for name, value in (("vdd", "3.3"), ("dvdd", "1.2")):
        text, found = re.subn(rf"(?im)^\.param\s+{name}\s*=\s*\S+", f".param {name}={value}", text)
        count += found
    if count != 3:
        raise BenchError("the header does not set .temp, vdd and dvdd once each")
    return text


def deck_lines(deck, root, header, netlist, pdk_root):
    netlist_text = Path(netlist).read_text()
    body = inline(deck, root, cell_names(netlist_text))
    return [body[0], f".include {header}", f".include {netlist}", f".include {Path(pdk_root) / KIT_CELLS}",
            *[line for line in body[1:] if line.strip().lower() != ".end"], ".end", ""]


def run_block(name, root, header, netlist, pdk_root, folder):
    deck, needed = BLOCKS[name]
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    text, _ = convert(place, deck_lines(root / deck, root, header, netlist, pdk_root), None)
    values = log_values(text, name)
    return {key: number(values, key, name) for key in needed}


def dac_table(text):
    """Both DAC currents at each trim code of the characterisation deck, in A."""
    table = {}
    for code, plus, minus in TRIM_LINE.findall(text):
        try:
            currents = (float(plus) * 1e-9, float(minus) * 1e-9)
        except ValueError:
            raise BenchError(f"dac_currents: the currents at code {code} are not numbers") from None
        if not all(math.isfinite(value) and value > 0 for value in currents):
            raise BenchError(f"dac_currents: the currents at code {code} are not positive")
        table[int(code)] = currents
    if missing := sorted(set(TRIM_CODES) - set(table)):
        raise BenchError(f"dac_currents: no currents at codes {missing}")
    return table


def bit_weights(table, polarity):
    """Current at mid-scale and the weight of each bit against it; bit 5 is taken from code 0."""
    index = 0 if polarity == "plus" else 1
    middle = table[32][index]
    weights = [table[32 + (1 << bit)][index] - middle for bit in range(5)]
    weights.append(middle - table[0][index])
    return middle, weights


def run_dac_currents(root, header, netlist, pdk_root, folder):
    netlist_text = Path(netlist).read_text()
    lines = deck_lines(root / "bench/model/dac_currents.sp", root, header, netlist, pdk_root)
    text = "\n".join(lines)
    for polarity, probe in shunt_probes(netlist_text).items():
        text = text.replace(PROBES[polarity][0], probe)
    place = Path(folder) / "dac_currents"
    place.mkdir(parents=True, exist_ok=True)
    log, _ = convert(place, text.split("\n"), None)
    values = log_values(log, "dac_currents")
    return dac_table(log), number(values, "c1", "dac_currents")


def loop_gain(frequency, gm, dc_gain, c1, c2, cdl, rs, rct, cgate=CGATE, cout=COUT):
    """Integrate-phase loop gain of the model's network, broken at the amplifier's gate."""
    s = 2j * math.pi * frequency
    electrode = 1 / (1 / (s * cdl + 1 / rct) + rs)
    gate_load = s * c2 * cgate / (c2 + cgate)

    # vout drives we through C1, and we drives the gate through the C2 divider
    we_per_vout = s * c1 / (s * c1 + electrode + gate_load)
    vout_load = s * cout + gm / dc_gain + s * c1 * (1 - we_per_vout)
    return gm / vout_load * we_per_vout * c2 / (c2 + cgate)


def gm_for_crossover(ugf_hz, dc_gain, c1, c2, cdl, rs, rct):
    """The transconductance at which the model's loop crosses unity gain where the transistors' does."""
    low, high = 1e-7, 1e-2
    for _ in range(100):
        gm = math.sqrt(low * high)
        if abs(loop_gain(ugf_hz, gm, dc_gain, c1, c2, cdl, rs, rct)) > 1:
            high = gm
        else:
            low = gm
    if high / low > 1.0001 or not 1.1e-7 < gm < 0.9e-2:
        raise BenchError(f"no transconductance gives a loop crossover at {ugf_hz:.4g} Hz")
    return gm


def leakage_at(figures, vref):
    """WE leakage in pA at vref, interpolated linearly between the leakage bench's points. The
    leakage at ss_cold is a few fA of either sign, so the points are not taken as logarithms."""
    points = []
    for name, volts in LEAKAGE_POINTS_V.items():
        if name not in figures:
            raise BenchError(f"leakage: no {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"leakage: {name} {value!r} is not a number")
        points.append((volts, float(value)))
    points.sort()
    if not points[0][0] <= vref <= points[-1][0]:
        raise BenchError(f"leakage: vref {vref} V is outside {points[0][0]} to {points[-1][0]} V")
    for (low_v, low_pa), (high_v, high_pa) in zip(points, points[1:]):
        if vref <= high_v:
            return low_pa + (high_pa - low_pa) * (vref - low_v) / (high_v - low_v)


def model_parameters(table, c1, blocks, vref=VREF_V):
    """Plusargs of the model; figures of blocks that were not run keep the model's own defaults."""
    parameters = {"c1": c1, "c2": c1, **ELECTRODE}
    for polarity in ("plus", "minus"):
        middle, weights = bit_weights(table, polarity)
        parameters[f"i{polarity}_mid"] = middle
        for bit, weight in enumerate(weights):
            parameters[f"w{polarity}{bit}"] = weight
    if "stability" in blocks:
        dc_gain = 10 ** (blocks["stability"]["dc_gain_db"] / 20)
        parameters["dc_gain"] = dc_gain
        parameters["gm"] = gm_for_crossover(blocks["stability"]["ugf_integrate_khz"] * 1e3, dc_gain, c1, c1,
                                            ELECTRODE["cdl"], ELECTRODE["rs"], ELECTRODE["rct"])
        parameters["swing_high"] = SWING_TESTED_V + blocks["stability"]["sat_margin_high_mv"] * 1e-3
        parameters["swing_low"] = -SWING_TESTED_V - blocks["stability"]["sat_margin_low_mv"] * 1e-3
    if "dac" in blocks:
        parameters["qup"] = blocks["dac"]["q_up_fc"] * 1e-15
        parameters["qdn"] = blocks["dac"]["q_dn_fc"] * 1e-15
        parameters["rreset"] = blocks["dac"]["rst_ohm"]
    if "integrator" in blocks:
        parameters["qrelease"] = blocks["integrator"]["release_fc"] * 1e-15
    if "leakage" in blocks:
        parameters["ileak"] = leakage_at(blocks["leakage"], vref) * 1e-12
    if "comparator" in blocks:
        parameters["voffset"] = blocks["comparator"]["offset_mv"] * 1e-3
    if "noise" in blocks:
        parameters["noise"] = blocks["noise"]["density_1k_pa"] * 1e-12
    if "window" in blocks:
        parameters["window_high"], parameters["window_low"] = window_trips(blocks["window"])
        parameters["clamp_delay"] = clamp_delay(blocks["window"])
    return parameters


def clamp_delay(figures):
    """The delay from a step beyond the window to the WE switch closing through the latch, in s."""
    value = window_figure(figures, "clamp_delay_ns")
    if not 0 < value < 500:
        raise BenchError(f"window: clamp_delay_ns {value!r} is outside 0 to 500 ns, one clock cycle")
    return value * 1e-9


def window_figure(figures, name):
    """One printed figure of the window bench, which must be a finite number."""
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"window: {name} {value!r} is not a number")
    return value


def window_trips(figures):
    """The window detector's trip points in V from vmid, above and below it."""
    high, low = (window_figure(figures, name) * 1e-3 for name in ("trip_high_mv", "trip_low_mv"))
    if not low < 0 < high:
        raise BenchError(f"window: the trip points {high:+.4f} V and {low:+.4f} V do not lie either side of vmid")
    return high, low


def characterise(root, header, netlist, pdk_root, folder, blocks):
    """Runs the DAC-current deck on the channel netlist and the listed block runs, one after
    another in sub-folders of folder, and returns the model's plusargs."""
    root = Path(root)
    table, c1 = run_dac_currents(root, header, netlist, pdk_root, folder)
    figures = {name: run_block(name, root, header, netlist, pdk_root, folder) for name in blocks}
    return model_parameters(table, c1, figures), table, figures
