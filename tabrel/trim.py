import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tabrel import trimsearch
from tabrel.characterise import characterise, trim_condition
from tabrel.codes import ideal_code
from tabrel.readcodes import RecordError, offset_and_gain, parse
from tabrel.spice import (KIT_CELLS, PROBES, RETRY_OPTION, BenchError, cell_names, convert, cosim_links, inline,
                          log_values, number, shunt_probes)

INPUTS_NA = {"minus": -150.0, "zero": 0.0, "plus": 150.0}
GAIN, OSR = 1, 256
IREF_NA = 200.0
TRIM_MID = 32
# The DAC bench gives the edge charge, the integrator bench the release charge. Noise is left out
# because the search compares noiseless fractional codes.
TRIM_BLOCKS = ("stability", "leakage", "dac", "integrator", "comparator")
SAME_DRAW = 1e-4
NEEDED = ("code_measured", "iplus_na", "iminus_na", "residue_codes", "last_decision")


def check_log(text, name):
    """The figures of one conversion from its ngspice log; any error or failed measure is fatal."""
    values = log_values(text, name)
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


def run_inputs(deck, root, header, netlist, folder, pdk_root, inputs=INPUTS_NA, extra=()):
    """Runs one conversion for each input, one after another, so that the bench holds one core,
    as every other bench does. extra holds lines that follow the deck, such as trim codes."""
    netlist_text = Path(netlist).read_text()
    body_lines = inline(deck, root, cell_names(netlist_text))
    title, body = body_lines[0], "\n".join(line for line in body_lines[1:] if line.strip().lower() != ".end")
    for polarity, probe in shunt_probes(netlist_text).items():
        body = body.replace(PROBES[polarity][0], probe)
    figures, retries = {}, 0
    for name, current in inputs.items():
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        deck_lines = [f"{title} ({name})", f".include {header}", f".include {netlist}",
                      f".include {Path(pdk_root) / KIT_CELLS}", cosim_links(body, place),
                      f".param iin={current}n", *extra, ".end", ""]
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
    fine_offset, fine_gain = fine_offset_and_gain({name: fine_code(values) for name, values in figures.items()})
    iplus, iminus = figures["zero"]["iplus_na"], figures["zero"]["iminus_na"]
    lines = [f"code_{name} = {int(values['code_measured'])}" for name, values in figures.items()]
    lines += [f"fine_{name} = {fine_code(values):.4f}" for name, values in figures.items()]
    lines += [f"offset_codes = {offset:.4f}",
              f"gain_error_pct = {gain:.4f}",
              f"offset_fine_codes = {fine_offset:.4f}",
              f"gain_error_fine_pct = {fine_gain:.4f}",
              f"iplus_na = {iplus:.4f}",
              f"iminus_na = {iminus:.4f}",
              f"imbalance_pct = {(iplus - iminus) / IREF_NA * 100:.4f}"]
    return lines


def fine_offset_and_gain(fine):
    """Offset in codes and gain error in percent from fractional codes at -150, 0 and +150 nA."""
    ideal = {name: ideal_code(GAIN, OSR, INPUTS_NA[name]) for name in INPUTS_NA}
    offset = fine["zero"] - ideal["zero"]
    gain = ((fine["plus"] - fine["minus"]) / (ideal["plus"] - ideal["minus"]) - 1) * 100
    return offset, gain


def model_lines(fine, trim_p, trim_n, figures, at_condition):
    """The model's offset and gain before and after trim, and, where the corner is the trim
    condition, the model less the transistors after trim."""
    lines = []
    for name, codes in (("untrimmed", (TRIM_MID, TRIM_MID)), ("trimmed", (trim_p, trim_n))):
        offset, gain = fine_offset_and_gain({input_name: fine(*codes, current)
                                             for input_name, current in INPUTS_NA.items()})
        lines += [f"model_offset_{name}_codes = {offset:.4f}", f"model_gain_error_{name}_pct = {gain:.4f}"]
    if at_condition:
        transistors = fine_offset_and_gain({name: fine_code(values) for name, values in figures.items()})
        lsb_na = 2 * IREF_NA / (GAIN * (OSR - 1))
        lines += [f"model_offset_error_na = {(offset - transistors[0]) * lsb_na:.4f}",
                  f"model_gain_error_difference_pct = {gain - transistors[1]:.4f}"]
    return lines


def bench(deck, root, header, netlist, folder, pdk_root):
    """Characterises the model at 27 C and 3.3 V with the corner's process and draw, searches the
    trim on it, and converts on transistors at the corner with the codes found."""
    header_text = Path(header).read_text()
    condition = Path(folder) / "trim_condition.spice"
    condition.write_text(trim_condition(header_text))
    at_condition = condition.read_text() == header_text
    parameters, _, _ = characterise(root, condition, netlist, pdk_root, Path(folder) / "characterise", TRIM_BLOCKS)
    fine = trimsearch.on_model(parameters)
    trim_p, trim_n, record = trimsearch.trim(fine)
    figures, retries = run_inputs(deck, root, header, netlist, folder, pdk_root,
                                  extra=[f".param trim_plus={trim_p} trim_minus={trim_n}"])
    return (report(figures) + trimsearch.describe(trim_p, trim_n, record)
            + model_lines(fine, trim_p, trim_n, figures, at_condition) + [f"retried_conversions = {retries}"]
            + [f"parameter_{name} = {value:.6g}" for name, value in sorted(parameters.items())])


def input_name(input_na):
    return "plus" if input_na > 0 else "minus" if input_na < 0 else "zero"


def on_transistors(deck, root, header, netlist, folder, pdk_root, log, jobs):
    """A fine_codes for the trim search in rounds that converts on transistors: the conversions
    of one call run at once, at most jobs of them, each in its own folder with one ngspice
    thread, and each is written to log in the call's order once it and those before it have ended. Returns fine_codes and the figures of every
    conversion by its (trim_p, trim_n, input_na)."""
    done, rounds = {}, [0]

    def one(point):
        trim_p, trim_n, input_na = point
        name = f"p{trim_p}_n{trim_n}_{input_name(input_na)}"
        start = time.time()
        figures, retries = run_inputs(deck, root, header, netlist, folder, pdk_root, {name: input_na},
                                      [f".param trim_plus={trim_p} trim_minus={trim_n}"])
        return name, figures[name], retries, time.time() - start

    def fine_codes(points):
        todo = [point for point in dict.fromkeys(points) if point not in done]
        if todo:
            rounds[0] += 1
            with ThreadPoolExecutor(max_workers=min(jobs, len(todo))) as pool:
                for point, (name, figures, retries, seconds) in zip(todo, pool.map(one, todo)):
                    done[point] = {**figures, "retried": retries}
                    log.write(f"round {rounds[0]} {name} code {int(figures['code_measured'])} "
                              f"fine {fine_code(figures):.4f} retried {retries} seconds {seconds:.0f}\n")
            log.flush()
        return [fine_code(done[point]) for point in points]

    return fine_codes, done


def search_on_transistors(deck, root, header, netlist, folder, pdk_root, jobs):
    """The trim search itself on transistors, at the corner that signoff gives, in rounds of
    conversions run at once; then the trim bench's three conversions at the codes found."""
    with open(Path(folder) / "search.log", "w") as log:
        fine_codes, done = on_transistors(deck, root, header, netlist, folder, pdk_root, log, jobs)
        trim_p, trim_n, record, rounds = trimsearch.trim_in_rounds(fine_codes)
        fine_codes([(trim_p, trim_n, current) for current in INPUTS_NA.values()])
    figures = {name: done[trim_p, trim_n, current] for name, current in INPUTS_NA.items()}
    lines = report(figures) + trimsearch.describe(trim_p, trim_n, record)
    # the codes of each round are in search.log; the figures are numbers
    for step, searched in enumerate(rounds, 1):
        lines += [f"search_{step}_rounds = {len(searched)}"]
        lines += [f"search_{step}_round_{number}_conversions = {len(codes)}" for number, codes in enumerate(searched, 1)]
    return lines + [f"conversions = {len(done)}",
                    f"retried_conversions = {sum(values['retried'] for values in done.values())}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.trim")
    parser.add_argument("deck", help="the deck of one conversion, with .param iin for its input")
    parser.add_argument("--transistors", action="store_true",
                        help="search on transistor conversions in place of the model, in rounds of conversions "
                             "run at once")
    parser.add_argument("--jobs", type=int, default=9,
                        help="with --transistors, the most conversions run at once (a round holds up to nine)")
    args = parser.parse_args(argv)
    try:
        needed = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")}
        if missing := [name for name, value in needed.items() if not value]:
            raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
        if args.jobs < 1:
            raise BenchError(f"--jobs {args.jobs}: at least one conversion must run")
        given = (args.deck, Path.cwd(), needed["SIGNOFF_HEADER"], needed["SIGNOFF_NETLIST"], needed["SIGNOFF_DIR"],
                 needed["PDK_ROOT"])
        lines = search_on_transistors(*given, args.jobs) if args.transistors else bench(*given)
    except (BenchError, RecordError, trimsearch.SearchError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
