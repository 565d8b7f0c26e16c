import argparse
import csv
import math
import re
import sys
from pathlib import Path

from tabrel.codes import ideal_code
from tabrel.model import AGREEMENT_GAIN, AGREEMENT_INPUTS_NA, AGREEMENT_OSR
from tabrel.readcodes import RecordError

CODE_FIGURE = re.compile(r"^code_(model|transistors)_(\w+)\s*=\s*(\S+)\s*$", re.M)

SIZE_IN, DPI = (6.0, 4.0), 100
METADATA = {"Software": "python3 -m tabrel.plots"}

COLUMNS = {
    "transfer": ("input_na", "code", "fine", "ovr", "ideal"),
    "range": ("gain", "osr", "full_scale_na", "minus_fs", "plus_fs", "offset_codes", "offset_budget_codes"),
    "electrode": ("rs_ohm", "cdl_f", "input_na", "change", "mean_change"),
    "history": ("osr", "measured_na", "previous_na", "change_1", "mean_change_1"),
}


# READING
def read_table(path, columns):
    """Rows of a records table as dictionaries of numbers. The first line names the run that wrote it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("# "):
        raise RecordError(f"{path}: the first line does not name the run that wrote the table")
    reader = csv.DictReader(lines[1:])
    if missing := [name for name in columns if name not in (reader.fieldnames or ())]:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, 3):
        values = {}
        for name in columns:
            try:
                values[name] = float(row[name])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: line {number}: {name} '{row[name]}' is not a number") from None
            if not math.isfinite(values[name]):
                raise RecordError(f"{path}: line {number}: {name} is not finite")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: the table has no rows")
    return rows


def agreement_codes(log):
    """Model and transistor codes of the model bench at its five inputs, from its command.log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise RecordError(f"can't read {log}: {error.strerror}") from None
    codes = {"model": {}, "transistors": {}}
    for source, name, value in CODE_FIGURE.findall(text):
        if name not in AGREEMENT_INPUTS_NA:
            continue
        try:
            code = int(value)
        except ValueError:
            raise RecordError(f"{log}: code_{source}_{name} '{value}' is not a whole number") from None
        if not 0 <= code < AGREEMENT_OSR:
            raise RecordError(f"{log}: code_{source}_{name} {code} is outside 0 to {AGREEMENT_OSR - 1}")
        codes[source][name] = code
    for source, found in codes.items():
        if missing := [name for name in AGREEMENT_INPUTS_NA if name not in found]:
            raise RecordError(f"{log}: no code_{source}_{missing[0]}")
    return codes


# DRAWING
def figure(columns=1, rows=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)


def save(shape, path):
    shape.tight_layout()
    shape.savefig(path, dpi=DPI, metadata=METADATA)
    shape.clf()


def transfer_plot(transfer, codes, path):
    shape, (top, bottom) = figure(rows=2, sharex=True)
    inputs = [row["input_na"] for row in transfer]
    points = list(AGREEMENT_INPUTS_NA.values())
    ideal = [ideal_code(AGREEMENT_GAIN, AGREEMENT_OSR, current) for current in points]

    # code
    top.plot(inputs, [row["code"] for row in transfer], color="C0", linewidth=1, label="model, OSR=256")
    top.set_ylabel("code, OSR=256")
    right = top.twinx()
    for source, marker, color in (("model", "o", "C1"), ("transistors", "x", "C3")):
        right.plot(points, [codes[source][name] for name in AGREEMENT_INPUTS_NA], marker, color=color,
                   label=f"{source}, OSR=64")
    right.set_ylabel("code, OSR=64")
    right.grid(False)
    handles = top.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    top.legend(handles=handles, loc="upper left")

    # error
    bottom.plot(inputs, [row["code"] - row["ideal"] for row in transfer], color="C0", linewidth=0.6,
                label="model code, OSR=256")
    bottom.plot(inputs, [row["fine"] - row["ideal"] for row in transfer], color="C2", linewidth=1,
                label="model fine code, OSR=256")
    for source, marker, color in (("model", "o", "C1"), ("transistors", "x", "C3")):
        bottom.plot(points, [codes[source][name] - value for name, value in zip(AGREEMENT_INPUTS_NA, ideal)],
                    marker, color=color, label=f"{source}, OSR=64")
    bottom.set_xlabel("input current (nA), G=1")
    bottom.set_ylabel("code - ideal (codes)")
    bottom.legend(loc="upper left", ncol=2)
    save(shape, path)


def range_plot(rows, path):
    shape, (left, right) = figure(columns=2)
    main = sorted((row for row in rows if row["osr"] == 256), key=lambda row: row["gain"])
    short = [row for row in rows if row["osr"] != 256]
    gains = [row["gain"] for row in main]

    # limits
    left.semilogx(gains, [row["plus_fs"] for row in main], "o-", color="C0", base=2, label="positive, OSR=256")
    left.semilogx(gains, [row["minus_fs"] for row in main], "s-", color="C1", base=2, label="negative, OSR=256")
    for row in short:
        label = f"OSR={row['osr']:.0f}"
        left.plot([row["gain"]], [row["plus_fs"]], "o", color="C2", label=f"positive, {label}")
        left.plot([row["gain"]], [row["minus_fs"]], "s", color="C3", label=f"negative, {label}")
    left.axhline(1.0, color="grey", linewidth=0.8)
    left.set_xlabel("G")
    left.set_ylabel("largest input without ovr / (Iref/G)")
    left.legend(loc="best")

    # offset
    right.semilogx(gains, [row["offset_codes"] for row in main], "o-", color="C0", base=2,
                   label="characterised leakage")
    right.semilogx(gains, [row["offset_budget_codes"] for row in main], "s-", color="C1", base=2,
                   label="50 pA leakage budget")
    right.set_xlabel("G")
    right.set_ylabel("offset at zero input (codes), OSR=256")
    right.legend(loc="upper left")
    save(shape, path)


def electrode_plot(rows, path):
    shape, axes = figure(columns=2, sharey=True)
    capacitances = sorted({row["cdl_f"] for row in rows})
    for axis, current in zip(axes, (-150.0, 150.0)):
        for index, cdl in enumerate(capacitances):
            chosen = sorted((row for row in rows if row["cdl_f"] == cdl and row["input_na"] == current),
                            key=lambda row: row["rs_ohm"])
            axis.semilogx([row["rs_ohm"] / 1e3 for row in chosen], [row["mean_change"] for row in chosen], "o-",
                          color=f"C{index}", markersize=3, label=f"Cdl {cdl * 1e12:g} pF")
        axis.set_title(f"{current:+g} nA, G=1, OSR=64")
        axis.set_xlabel("Rs (kohm)")
    axes[0].set_ylabel("mean code change from 10 kohm, 100 pF (codes)")
    axes[0].legend(loc="upper left")
    save(shape, path)


def history_plot(rows, path):
    shape, axes = figure(columns=2, sharey=True)
    settings = sorted({row["osr"] for row in rows})
    for axis, measured in zip(axes, (150.0, 0.0)):
        for index, osr in enumerate(settings):
            chosen = sorted((row for row in rows if row["osr"] == osr and row["measured_na"] == measured),
                            key=lambda row: row["previous_na"])
            previous = [row["previous_na"] for row in chosen]
            axis.plot(previous, [row["mean_change_1"] for row in chosen], "-", color=f"C{index}",
                      label=f"OSR={osr:.0f}, mean over 1 LSB")
            axis.plot(previous, [row["change_1"] for row in chosen], "o", color=f"C{index}", markersize=3)
        axis.axvspan(200, 300, color="grey", alpha=0.15)
        axis.set_title(f"conversion at {measured:g} nA, G=1")
        axis.set_xlabel("input of the conversion before (nA)")
    axes[0].plot([], [], "o", color="black", markersize=3, label="code at the exact input")
    axes[0].set_ylabel("code change (codes)")
    axes[0].legend(loc="upper left")
    save(shape, path)


def plots(folder, log, out):
    folder, out = Path(folder), Path(out)
    codes = agreement_codes(log)
    tables = {name: read_table(folder / f"{name}.csv", columns) for name, columns in COLUMNS.items()}
    made = {"transfer": out / "records_transfer.png", "range": out / "records_range.png",
            "electrode": out / "records_electrode.png", "history": out / "records_history.png"}
    transfer_plot(tables["transfer"], codes, made["transfer"])
    range_plot(tables["range"], made["range"])
    electrode_plot(tables["electrode"], made["electrode"])
    history_plot(tables["history"], made["history"])
    return list(made.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.plots")
    parser.add_argument("--records", default="doc/records", help="folder of the records tables")
    parser.add_argument("--spec", default="build/signoff/tabrel/spec",
                        help="signoff's spec folder of a run that holds the model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        made = plots(args.records, Path(args.spec) / "model" / args.corner / "command.log", args.out)
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
