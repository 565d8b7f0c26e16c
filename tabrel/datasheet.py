"""Results tables of the datasheet and the README, and the noise and trim plots, from the spec
folders of a whole signoff run."""
import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from tabrel.readcodes import RecordError

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
SAMPLE_VALUE = re.compile(r"^tt sample (\d+)$")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
README_START = "<!-- results: written by python3 -m tabrel.datasheet -->"
README_END = "<!-- end of results -->"
SHEET_START = ".. results: written by python3 -m tabrel.datasheet"
SHEET_END = ".. end of results"
TRIM_START = ".. trim results: written by python3 -m tabrel.datasheet"
TRIM_END = ".. end of trim results"
# What each figure is simulated on; every other row is the channel on transistors.
SOURCE = {"model_agreement": "model against transistors, extracted core",
          "logic_bench": "RTL and model", "logic_reset": "RTL",
          "flow_setup_slack": "routed control", "flow_hold_slack": "routed control",
          "flow_drc": "routed control", "flow_antenna": "routed control",
          "release_charge": "extracted tabrel_dac alone", "dac_imbalance": "DAC block, extracted core",
          "trim_step_monotonic": "DAC block, extracted core",
          "trim_reach_low": "DAC block, extracted core", "trim_reach_high": "DAC block, extracted core",
          "trim_step_mean_high": "DAC block, extracted core", "trim_step_mean_low": "DAC block, extracted core",
          **{name: "window block, schematic" for name in (
              "window_trip_high", "window_trip_low", "window_trip_high_mismatch", "window_trip_low_mismatch",
              "window_false_trips", "window_clamp_missed", "window_clamp_dropped", "window_clamp_stuck",
              "window_false_clamps", "window_switch_pass", "window_flag_dropped")}}
TRANSISTORS = "transistors, extracted core"
# Folders whose content makes the figures. A run made on a commit where any of them differs
# from the head does not describe the head, and its tables are refused.
DESIGN = ("bench", "tabrel", "model", "spice", "rtl", "layout")
COMMIT = re.compile(r"^[0-9a-f]{40}$")
NOISE_POINTS = (("100", 100.0), ("316", 316.2), ("1k", 1000.0), ("3k16", 3162.3), ("10k", 10000.0))


# READING
def limits(config):
    """Every [[spec]] row of a configuration by name, those of an included file first."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"can't read {config}: {error}") from None
    rows = limits(data["include"]) if "include" in data else {}
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def values(spec):
    """Each row's figure at each corner or sample, from signoff's values.csv."""
    path = Path(spec) / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror}") from None
    table = {}
    for number, row in enumerate(csv.DictReader(lines), 2):
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{path}: line {number} has no numeric value") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {number}: the value is not finite")
        table.setdefault(row["row"], {})[row["where"]] = (value, row["netlist"])
    if not table:
        raise RecordError(f"{path}: no values")
    return table


def printed(log):
    """Every "name = value" that a bench printed in one run's log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"can't read {log}: {error.strerror}") from None
    figures = {}
    for name, value in VALUE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def run_commit(path):
    """The commit that a sign-off run was made on, from the file that make signoff writes before
    it starts: the commit on the first line, then one line for each file of DESIGN that differed
    from it in the working tree. A run with such a file, or a file that is not of this form, is
    refused."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror}; the run's commit is not known") from None
    if not lines or not COMMIT.match(lines[0].strip()):
        raise RecordError(f"{path}: the first line is no commit")
    if changed := [line.strip() for line in lines[1:] if line.strip()]:
        raise RecordError(f"{path}: the run was made with {len(changed)} uncommitted change(s), "
                          f"first {changed[0]}")
    return lines[0].strip()


def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)}: {result.stderr.strip() or 'failed'}")
    return result.stdout


def check_commit(commit, root="."):
    """Refuses a run whose commit differs from HEAD in any folder of DESIGN, or whose commit the
    repository does not hold. Returns HEAD's commit."""
    head = git(root, "rev-parse", "HEAD").strip()
    git(root, "cat-file", "-e", f"{commit}^{{commit}}")
    if changed := git(root, "diff", "--name-only", commit, head, "--", *DESIGN).split():
        raise RecordError(f"the run was made on {commit[:7]}, whose {changed[0]} and {len(changed) - 1} more "
                          f"file(s) of {', '.join(DESIGN)} differ from HEAD {head[:7]}")
    return head


def check_run_text(text, commit):
    """The documents name the run in words; a commit named there must be the run's own."""
    for word in re.findall(r"\b[0-9a-f]{7,40}\b", text):
        if not commit.startswith(word):
            raise RecordError(f"--run names commit {word}, but the run was made on {commit[:7]}")


def run_sentence(text, commit):
    named = any(commit.startswith(word) for word in re.findall(r"\b[0-9a-f]{7,40}\b", text))
    return f"Figures from {text}." if named else f"Figures from {text}, on commit {commit[:7]}."


# TABLES
def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def margin(row, value):
    """Distance from the value to its nearer limit, positive when met."""
    gaps = []
    if "min" in row:
        gaps.append(value - row["min"])
    if "max" in row:
        gaps.append(row["max"] - value)
    return min(gaps)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        if row["min"] == -row["max"]:
            return f"±{number(row['max'])} {unit}".strip()
        return f"{number(row['min'])} to {number(row['max'])} {unit}".strip()
    if "min" in row:
        return f"≥ {number(row['min'])} {unit}".strip()
    return f"≤ {number(row['max'])} {unit}".strip()


def result_rows(rows, found):
    """One line for each row: limit, figure at each corner, samples, worst margin, netlist."""
    lines = []
    for name, row in rows.items():
        where = found.get(name)
        if not where:
            lines.append([name, limit_text(row), "", "", "", "", "not run", ""])
            continue
        corners = [number(where[corner][0]) if corner in where else "" for corner in CORNERS]
        samples = sorted(value for key, (value, _) in where.items() if SAMPLE_VALUE.match(key))
        span = f"{number(samples[0])} to {number(samples[-1])}" if samples else ""
        worst = min(margin(row, value) for value, _ in where.values())
        note = " (stretch)" if row.get("stretch") else ""
        lines.append([name + note, limit_text(row), *corners, span, number(worst), SOURCE.get(name, TRANSISTORS)])
    return lines


HEADINGS = ["Row", "Limit", "tt", "ss_cold", "ff_hot", "5 samples at tt", "Worst margin", "Simulated on"]


def rst_table(headings, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [headings, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}".rstrip() for cell in line[1:]]
    return "\n".join(out)


def markdown_table(headings, lines):
    out = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    out += ["| " + " | ".join(cell or " " for cell in line) + " |" for line in lines]
    return "\n".join(out)


def trim_rows(spec):
    """Before and after trim at each corner and sample, from the trim bench's printed figures."""
    folder = Path(spec) / "trim"
    places = sorted((path for path in folder.iterdir() if path.is_dir()), key=lambda path: (
        CORNERS.index(path.name) if path.name in CORNERS else len(CORNERS) + int(SAMPLE.match(path.name)[1])))
    lines = []
    for place in places:
        figures = printed(place / "command.log")
        needed = ("trim_p", "trim_n", "model_offset_untrimmed_codes", "model_gain_error_untrimmed_pct",
                  "offset_codes", "gain_error_pct", "offset_fine_codes", "gain_error_fine_pct")
        if missing := [name for name in needed if name not in figures]:
            raise RecordError(f"{place / 'command.log'}: no {missing[0]}")
        difference = ""
        if "model_offset_error_na" in figures:
            difference = (f"{figures['model_offset_error_na']:+.2f} nA, "
                          f"{figures['model_gain_error_difference_pct']:+.2f}%")
        lines.append([place.name.replace("tt_sample_", "tt, sample "),
                      f"{figures['model_offset_untrimmed_codes']:+.2f}",
                      f"{figures['model_gain_error_untrimmed_pct']:+.2f}%",
                      f"{int(figures['trim_p'])}, {int(figures['trim_n'])}",
                      f"{figures['offset_codes']:+.1f} ({figures['offset_fine_codes']:+.2f})",
                      f"{figures['gain_error_pct']:+.2f}% ({figures['gain_error_fine_pct']:+.2f}%)",
                      difference])
    if not lines:
        raise RecordError(f"{folder}: no trim runs")
    return lines


TRIM_HEADINGS = ["Corner or sample", "Offset before, model (codes)", "Gain error before, model",
                 "trim_p, trim_n", "Offset after, transistors (codes)", "Gain error after, transistors",
                 "Model less transistors after trim"]


# PLOTS
def noise_plot(spec, path):
    from tabrel.plots import figure, save
    shape, axes = figure()
    for corner in CORNERS:
        figures = printed(Path(spec) / "noise" / corner / "run.log")
        for polarity, style in (("plus", "-"), ("minus", "--")):
            names = [f"density_{polarity}_{point}_pa" if point != "1k" else f"density_{polarity}_pa"
                     for point, _ in NOISE_POINTS]
            if missing := [name for name in names if name not in figures]:
                raise RecordError(f"noise at {corner}: no {missing[0]}")
            axes.plot([frequency for _, frequency in NOISE_POINTS], [figures[name] for name in names], style,
                      marker="o", markersize=3, label=f"{corner}, {'+' if polarity == 'plus' else '-'}Iref on WE")
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred current noise (pA/rtHz)")
    axes.set_title("estimate from .noise, integrate phase, extracted core", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    save(shape, path)


def trim_plot(lines, path):
    from tabrel.plots import figure, save
    shape, (left, right) = figure(columns=2)
    names = [line[0].replace("tt, sample ", "s") for line in lines]
    places = range(len(lines))
    before_offset = [float(line[1]) for line in lines]
    after_offset = [float(line[4].split(" (")[1].rstrip(")")) for line in lines]
    before_gain = [float(line[2].rstrip("%")) for line in lines]
    after_gain = [float(line[5].split(" (")[1].rstrip("%)")) for line in lines]
    left.plot(places, before_offset, "o", label="before, model")
    left.plot(places, after_offset, "s", label="after, transistors")
    left.set_ylabel("offset, fine code (codes)")
    right.plot(places, before_gain, "o", label="before, model")
    right.plot(places, after_gain, "s", label="after, transistors")
    right.set_ylabel("gain error, fine codes (%)")
    for axes in (left, right):
        axes.set_xticks(list(places))
        axes.set_xticklabels(names, rotation=45, fontsize=7)
        axes.axhline(0, color="grey", linewidth=0.8)
        axes.legend(fontsize=7)
    save(shape, path)


# OUTPUT
def replace_between(text, start, end, body):
    if start not in text or end not in text:
        raise RecordError(f"no markers {start!r} and {end!r}")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{start}\n{body}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.datasheet")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the documents name it")
    parser.add_argument("--spec", default="build/signoff/tabrel/spec")
    parser.add_argument("--commit-file", default="build/signoff/commit.txt",
                        help="the run's commit, as make signoff writes it")
    parser.add_argument("--core-spec", default="build/signoff/tabrel_dac/spec")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args(argv)
    try:
        commit = run_commit(args.commit_file)
        check_commit(commit)
        check_run_text(args.run, commit)
        sentence = run_sentence(args.run, commit)
        channel = result_rows(limits("signoff/tabrel.toml"), values(args.spec))
        core = result_rows(limits("signoff/tabrel_dac.toml"), values(args.core_spec))
        trim = trim_rows(args.spec)
        out = Path(args.out)
        sheet = out / "datasheet.rst"
        text = replace_between(sheet.read_text(), SHEET_START, SHEET_END,
                               f"\n{sentence}\n\n{rst_table(HEADINGS, channel + core)}\n")
        sheet.write_text(replace_between(text, TRIM_START, TRIM_END,
                                         f"\n{sentence}\n\n{rst_table(TRIM_HEADINGS, trim)}\n"))
        readme = Path(args.readme)
        body = (f"{sentence}\n\n{markdown_table(HEADINGS, channel + core)}\n\n"
                f"Offset and gain before and after trim:\n\n{markdown_table(TRIM_HEADINGS, trim)}")
        readme.write_text(replace_between(readme.read_text(), README_START, README_END, body))
        if not args.no_plots:
            noise_plot(args.spec, out / "noise_density.png")
            trim_plot(trim, out / "trim.png")
    except (RecordError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
