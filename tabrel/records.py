import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from tabrel import model
from tabrel.characterise import BLOCKS, characterise
from tabrel.codes import full_scale_na, ideal_code, lsb_na
from tabrel.readcodes import RecordError, worst
from tabrel.spice import BenchError

# TRANSFER CURVE
TRANSFER_GAIN, TRANSFER_OSR = 1, 256
TRANSFER_INPUTS_NA = tuple(float(current) for current in range(-200, 201))
TRANSITION_RESOLUTION_NA = 1 / 64

# RANGE
RANGE_SETTINGS = tuple((1 << power, 256) for power in range(9)) + ((256, 16),)
RANGE_SPAN = 1.5                  # search reaches 1.5 times full scale
RANGE_RESOLUTION = 5e-4           # of full scale
LEAKAGE_BUDGET_A = 50e-12

# ELECTRODE
ELECTRODE_GAIN, ELECTRODE_OSR = 1, 64
RS_OHM = (1e3, 3e3, 10e3, 30e3, 100e3)
CDL_F = (10e-12, 30e-12, 100e-12, 300e-12, 1e-9)
NOMINAL_RS_OHM, NOMINAL_CDL_F = 10e3, 100e-12
ELECTRODE_INPUTS_NA = (-150.0, 0.0, 150.0)

# HISTORY
HISTORY_GAIN = 1
HISTORY_OSRS = (4, 16, 64)
MEASURED_NA = (150.0, 0.0)
PREVIOUS_NA = (-200.0, -150.0, 0.0, 150.0, 200.0, 300.0)
FOLLOWING = 3                     # conversions kept after the previous one

# Each exact input is also converted at eight inputs spread over one LSB around it, and the
# mean change over those is given too, because one code moves by a whole count wherever its
# input sits near a transition.
SPREAD = 8

PARAMETER = re.compile(r"^parameter_(\w+)\s*=\s*(\S+)\s*$", re.M)


class Counter:
    """Model conversions that also count themselves."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.runs = 0

    def conversions(self, settings):
        self.runs += 1
        return model.run(self.parameters, settings)

    def last(self, gain, osr, input_na, **settings):
        return self.conversions({"gain": gain, "osr": osr, "iin": input_na, **settings})[-1]


def spread(input_na, gain, osr):
    step = lsb_na(gain, osr)
    return [input_na + (index + 0.5 - SPREAD / 2) / SPREAD * step for index in range(SPREAD)]


def mean(values):
    values = list(values)
    return sum(values) / len(values)


# LINEARITY
def transitions(inputs, codes, code_at, resolution):
    """Transition levels of a swept transfer curve. The level of code k is the input at which the
    code first reaches k going up the sweep. It lies between two sweep points and is found there by
    bisection on code_at to within resolution, then taken at the middle of the last bracket.
    Returns the levels by code and the number of sweep steps on which the code fell."""
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise RecordError("the sweep needs two or more inputs, each with one code")
    if any(not math.isfinite(value) for value in inputs) or any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise RecordError("the sweep inputs must be finite and rise")
    levels, falls = {}, 0
    for (low, low_code), (high, high_code) in zip(zip(inputs, codes), zip(inputs[1:], codes[1:])):
        if high_code < low_code:
            falls += 1
        for code in range(low_code + 1, high_code + 1):
            if code in levels:
                continue
            below, above = low, high
            while above - below > resolution:
                middle = (below + above) / 2
                if code_at(middle) >= code:
                    above = middle
                else:
                    below = middle
            levels[code] = (below + above) / 2
    return levels, falls


def linearity(levels):
    """Endpoint (terminal-based) INL and DNL in LSB from transition levels {k: T[k]}.

    The line runs through the first and the last transition, and the LSB is its step, the mean code
    width (T[last] - T[first]) / (last - first). The DNL of code k is (T[k+1] - T[k]) / LSB - 1, and
    the INL at transition k is (T[k] - T[first]) / LSB - (k - first), so it is zero at both ends. A
    code whose width is zero or less never appears, and is listed as missing."""
    codes = sorted(levels)
    if len(codes) < 3:
        raise RecordError(f"{len(codes)} transitions give no linearity; three or more are needed")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise RecordError("the transitions are not of consecutive codes")
    if any(not isinstance(levels[code], (int, float)) or not math.isfinite(levels[code]) for code in codes):
        raise RecordError("a transition level is not a number")
    first, last = codes[0], codes[-1]
    step = (levels[last] - levels[first]) / (last - first)
    if step <= 0:
        raise RecordError("the last transition does not lie above the first")
    inl = {code: (levels[code] - levels[first]) / step - (code - first) for code in codes}
    dnl = {code: (levels[code + 1] - levels[code]) / step - 1 for code in codes[:-1]}
    missing = [code for code in codes[:-1] if levels[code + 1] <= levels[code]]
    return step, inl, dnl, missing


def linearity_figures(inl, dnl):
    """inl_max_lsb is the INL of largest size, with its sign."""
    return {"inl_max_lsb": worst(list(inl.values())),
            "dnl_max_lsb": max(dnl.values()),
            "dnl_min_lsb": min(dnl.values())}


def transfer_record(converter):
    sweep = [converter.last(TRANSFER_GAIN, TRANSFER_OSR, current) for current in TRANSFER_INPUTS_NA]
    levels, falls = transitions(TRANSFER_INPUTS_NA, [conversion["code"] for conversion in sweep],
                                lambda current: converter.last(TRANSFER_GAIN, TRANSFER_OSR, current)["code"],
                                TRANSITION_RESOLUTION_NA)
    step, inl, dnl, missing = linearity(levels)
    figures = linearity_figures(inl, dnl)
    curve = [(f"{current:g}", conversion["code"], f"{conversion['fine']:.4f}", conversion["ovr"],
              f"{ideal_code(TRANSFER_GAIN, TRANSFER_OSR, current):.4f}")
             for current, conversion in zip(TRANSFER_INPUTS_NA, sweep)]
    table = [(code, f"{levels[code]:.4f}", f"{inl[code]:.4f}", f"{dnl[code]:.4f}" if code in dnl else "")
             for code in sorted(levels)]
    lines = [f"transitions_found = {len(levels)}",
             f"lsb_na = {step:.5f}",
             *(f"{name} = {value:.4f}" for name, value in figures.items()),
             f"missing_codes = {len(missing)}",
             f"falling_steps = {falls}"]
    lines += [f"missing_code_{code} = {code}" for code in missing]
    return lines, {"transfer": (("input_na", "code", "fine", "ovr", "ideal"), curve),
                   "linearity": (("code", "transition_na", "inl_lsb", "dnl_lsb"), table)}


# RANGE
def limit(overranges, full_scale, sign, span=RANGE_SPAN, resolution=RANGE_RESOLUTION):
    """The largest input magnitude on one side (sign +1 or -1) that converts without ovr, found by
    bisection between zero and span times full scale. Every input beyond it is taken to set ovr."""
    if sign not in (1, -1) or not full_scale > 0:
        raise RecordError(f"a range search needs a sign of +1 or -1 and a full scale above zero, "
                          f"not {sign} and {full_scale}")
    if overranges(0.0):
        raise RecordError("ovr is set at zero input")
    if not overranges(sign * span * full_scale):
        raise RecordError(f"ovr is still clear at {sign * span * full_scale:.4g} nA, {span} times full scale")
    below, above = 0.0, span * full_scale
    while above - below > resolution * full_scale:
        middle = (below + above) / 2
        if overranges(sign * middle):
            above = middle
        else:
            below = middle
    return below


def range_record(converter):
    rows, lines = [], []
    for gain, osr in RANGE_SETTINGS:
        scale = full_scale_na(gain)

        def overranges(current):
            return converter.last(gain, osr, current)["ovr"] == 1

        minus, plus = (limit(overranges, scale, sign) for sign in (-1, 1))
        edges = [converter.last(gain, osr, current)["code"] for current in (-minus, plus)]
        zero = converter.last(gain, osr, 0.0)
        budget = converter.last(gain, osr, 0.0, ileak=LEAKAGE_BUDGET_A)
        offset, offset_budget = (run["fine"] - ideal_code(gain, osr, 0.0) for run in (zero, budget))
        rows.append((gain, osr, f"{scale:.5g}", f"{minus:.5g}", f"{plus:.5g}", f"{minus / scale:.4f}",
                     f"{plus / scale:.4f}", *edges, zero["code"], f"{offset:.4f}", f"{offset * lsb_na(gain, osr):.5f}",
                     f"{offset_budget:.4f}", f"{offset_budget * lsb_na(gain, osr):.5f}"))
        name = f"g{gain}_osr{osr}"
        lines += [f"range_{name}_minus_fs = {minus / scale:.4f}",
                  f"range_{name}_plus_fs = {plus / scale:.4f}",
                  f"offset_{name}_codes = {offset:.4f}",
                  f"offset_{name}_budget_codes = {offset_budget:.4f}"]
    columns = ("gain", "osr", "full_scale_na", "limit_minus_na", "limit_plus_na", "minus_fs", "plus_fs",
               "code_minus_limit", "code_plus_limit", "zero_code", "offset_codes", "offset_na",
               "offset_budget_codes", "offset_budget_na")
    return lines, {"range": (columns, rows)}


# ELECTRODE
def electrode_record(converter):
    codes, means = {}, {}
    for rs in RS_OHM:
        for cdl in CDL_F:
            for current in ELECTRODE_INPUTS_NA:
                key = (rs, cdl, current)
                codes[key] = converter.last(ELECTRODE_GAIN, ELECTRODE_OSR, current, rs=rs, cdl=cdl)["code"]
                means[key] = mean(converter.last(ELECTRODE_GAIN, ELECTRODE_OSR, value, rs=rs, cdl=cdl)["code"]
                                  for value in spread(current, ELECTRODE_GAIN, ELECTRODE_OSR))
    rows, changes, inner = [], [], []
    for (rs, cdl, current), code in codes.items():
        nominal = (NOMINAL_RS_OHM, NOMINAL_CDL_F, current)
        change = code - codes[nominal]
        mean_change = means[(rs, cdl, current)] - means[nominal]
        rows.append((f"{rs:g}", f"{cdl:g}", f"{current:g}", code, change, f"{mean_change:.4f}"))
        changes.append((change, mean_change))
        if RS_OHM[1] <= rs <= RS_OHM[-2] and CDL_F[1] <= cdl <= CDL_F[-2]:
            inner.append((change, mean_change))
    lines = [f"electrode_change_codes = {worst([change for change, _ in changes])}",
             f"electrode_mean_change_codes = {worst([value for _, value in changes]):.4f}",
             f"electrode_inner_change_codes = {worst([change for change, _ in inner])}",
             f"electrode_inner_mean_change_codes = {worst([value for _, value in inner]):.4f}"]
    return lines, {"electrode": (("rs_ohm", "cdl_f", "input_na", "code", "change", "mean_change"), rows)}


# HISTORY
def following_codes(converter, osr, previous_na, measured_na):
    """Codes of the conversions that follow one at previous_na, all at measured_na, and the
    previous conversion's ovr. Conversion 0 is the short one, at the previous input as well."""
    runs = converter.conversions({"gain": HISTORY_GAIN, "osr": osr, "iin": measured_na, "iin0": previous_na,
                                  "iin1": previous_na, "conversions": 2 + FOLLOWING})
    return [run["code"] for run in runs[2:]], runs[1]["ovr"]


def history_record(converter):
    exact, means, flags = {}, {}, {}
    for osr in HISTORY_OSRS:
        for measured in MEASURED_NA:
            for previous in PREVIOUS_NA:
                key = (osr, measured, previous)
                exact[key], flags[key] = following_codes(converter, osr, previous, measured)
                spread_codes = [following_codes(converter, osr, value if previous == measured else previous,
                                                value)[0]
                                for value in spread(measured, HISTORY_GAIN, osr)]
                means[key] = [mean(codes[index] for codes in spread_codes) for index in range(FOLLOWING)]
    rows, lines = [], []
    for osr in HISTORY_OSRS:
        within, overload = [], []
        for measured in MEASURED_NA:
            own = (osr, measured, measured)
            for previous in PREVIOUS_NA:
                key = (osr, measured, previous)
                change = [code - reference for code, reference in zip(exact[key], exact[own])]
                mean_change = [value - reference for value, reference in zip(means[key], means[own])]
                rows.append((osr, f"{measured:g}", f"{previous:g}", flags[key], *exact[key], *change,
                             *(f"{value:.4f}" for value in mean_change)))
                beyond = abs(previous) > full_scale_na(HISTORY_GAIN)
                (overload if beyond else within).append((change, mean_change))
        spans = [max(exact[(osr, measured, measured)]) - min(exact[(osr, measured, measured)])
                 for measured in MEASURED_NA]
        lines += [f"history_osr{osr}_repeat_span_codes = {max(spans)}",
                  f"history_osr{osr}_change_codes = {worst([change[0] for change, _ in within])}",
                  f"history_osr{osr}_mean_change_codes = {worst([value[0] for _, value in within]):.4f}"]
        if overload:
            lines += [f"history_osr{osr}_overload_change_codes = {worst([change[0] for change, _ in overload])}",
                      f"history_osr{osr}_overload_later_change_codes = "
                      f"{worst([value for change, _ in overload for value in change[1:]])}",
                      f"history_osr{osr}_overload_mean_change_codes = "
                      f"{worst([value[0] for _, value in overload]):.4f}"]
    numbers = range(1, FOLLOWING + 1)
    columns = ("osr", "measured_na", "previous_na", "previous_ovr", *(f"code_{index}" for index in numbers),
               *(f"change_{index}" for index in numbers), *(f"mean_change_{index}" for index in numbers))
    return lines, {"history": (columns, rows)}


# TABLES AND PARAMETERS
def write_tables(folder, tables, origin):
    for name, (columns, rows) in tables.items():
        with open(Path(folder) / f"{name}.csv", "w", newline="") as handle:
            handle.write(f"# {origin}\n")
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(columns)
            writer.writerows(rows)


def parameters_from_log(text):
    """The model's parameters from the parameter_NAME lines that a records or model bench printed."""
    parameters = {}
    for name, value in PARAMETER.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"parameter_{name} '{value}' is not a number") from None
        if not math.isfinite(number):
            raise RecordError(f"parameter_{name} '{value}' is not finite")
        parameters[name] = int(number) if name in ("trim_p", "trim_n", "seed") else number
    for name in ("iplus_mid", "iminus_mid", "gm", "cdl", "rs", "c1"):
        if name not in parameters:
            raise RecordError(f"the log gives no parameter_{name}")
    return parameters


def records(parameters, folder, origin):
    converter = Counter(parameters)
    lines, tables = [], {}
    for record in (transfer_record, range_record, electrode_record, history_record):
        record_lines, record_tables = record(converter)
        lines += record_lines
        tables.update(record_tables)
    write_tables(folder, tables, origin)
    return lines + [f"model_runs = {converter.runs}"]


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.records")
    parser.add_argument("--parameters", metavar="LOG",
                        help="take the model's parameters from an earlier run's log and leave out the block runs")
    parser.add_argument("--out", metavar="FOLDER", help="where the tables go with --parameters")
    args = parser.parse_args(argv)
    try:
        if args.parameters:
            parameters = parameters_from_log(Path(args.parameters).read_text())
            folder = Path(args.out or ".")
            origin = f"Written by python3 -m tabrel.records --parameters {args.parameters}"
            lines = []
        else:
            needed = {name: os.environ.get(name)
                      for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT", "SIGNOFF_CORNER")}
            if missing := [name for name, value in needed.items() if not value]:
                raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
            folder = Path(needed["SIGNOFF_DIR"])
            parameters, _, _ = characterise(Path.cwd(), needed["SIGNOFF_HEADER"], needed["SIGNOFF_NETLIST"],
                                            needed["PDK_ROOT"], folder, tuple(BLOCKS))
            corner = needed["SIGNOFF_CORNER"]
            origin = (f"Written by python3 -m tabrel.records in signoff sim signoff/tabrel.toml records "
                      f"--corner {corner}, with the model characterised at {corner}")
            lines = [f"characterise_cpu_s = {child_cpu_s():.1f}"]
        folder.mkdir(parents=True, exist_ok=True)
        start = child_cpu_s()
        lines += records(parameters, folder, origin)
        lines.append(f"records_cpu_s = {child_cpu_s() - start:.1f}")
        lines += [f"parameter_{name} = {value:.9g}" for name, value in sorted(parameters.items())]
    except (BenchError, RecordError, OSError, subprocess.TimeoutExpired) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
