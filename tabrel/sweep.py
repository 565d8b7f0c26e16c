import argparse
import os
import re
import sys
import time
from pathlib import Path

from tabrel.spice import KIT_CELLS, BenchError, cell_names, cosim_links, inline, start

DECK = "bench/sweep.sp"
VREFS = (1.2, 1.5, 1.8)
STOP_US = {1: 106.0, 4: 112.0}
DECISIONS = {1: 3 + 3 * 63, 4: 3 + 3 * 15}
STOPS = re.compile(r"^stops = (\S+)\s*$", re.M)
STOP_TIME = re.compile(r"^stop_us\s*=\s*(\S+)\s*$", re.M)
CODE = re.compile(r"^code_(\d) = (\S+)\s*$", re.M)
FATAL = re.compile(r"^\s*(error\b|fatal\b)|no such vector|unable to open|could not find|is not a valid", re.I | re.M)
# The Icarus bridge reports a step that ngspice takes back across an event and then goes on, so
# that message is counted rather than fatal.
REVERSAL = re.compile(r"^\s*error: time reversal .* in icarus shim vpi", re.I)


def plan():
    """The sweep's runs, fixed: thirteen at G=1 over 39 inputs from -250 to +250 nA, stepped 13.2 nA
    and visited with a stride of 16 so that each run jumps across the range, and two at G=4
    within and just beyond its +-50 nA. vref takes 1.2, 1.5 and 1.8 V in turn."""
    grid = [round(-250 + k * 500 / 38, 1) for k in range(39)]
    order = [grid[(16 * k) % 39] for k in range(39)]
    runs = []
    for index in range(13):
        first, second, third = order[3 * index:3 * index + 3]
        runs.append({"name": f"g1_{index:02d}", "gain": 1, "vref": VREFS[index % 3],
                     "inputs": (first, first, second, third)})
    runs.append({"name": "g4_00", "gain": 4, "vref": 1.5, "inputs": (-40.0, -40.0, 55.0, 12.5)})
    runs.append({"name": "g4_01", "gain": 4, "vref": 1.8, "inputs": (30.0, 30.0, -55.0, -7.5)})
    return runs


def parameters(run):
    inputs = " ".join(f"input_{k}={value}n" for k, value in enumerate(run["inputs"]))
    return [f".param {inputs}", f".param gain_four={int(run['gain'] == 4)} stop_time={STOP_US[run['gain']]}u",
            f".param vref_level={run['vref']}"]


def outcome(text, name):
    """Whether one run stopped, where, and its four codes when it ran to its end."""
    reversals = sum(bool(REVERSAL.match(line)) for line in text.split("\n"))
    if fatal := [line.strip() for line in text.split("\n") if FATAL.search(line) and not REVERSAL.match(line)]:
        raise BenchError(f"{name}: ngspice reported: {fatal[0][:160]}")
    stops = STOPS.findall(text)
    if len(stops) != 1 or stops[0] not in ("0", "1"):
        raise BenchError(f"{name}: the log gives no stops of 0 or 1")
    stop_time = STOP_TIME.findall(text)
    if len(stop_time) != 1:
        raise BenchError(f"{name}: the log gives no stop_us")
    codes = {int(k): value for k, value in CODE.findall(text)}
    stopped = stops[0] == "1"
    if not stopped:
        if sorted(codes) != [1, 2, 3, 4] or not all(re.fullmatch(r"\d+(\.0+)?", value) for value in codes.values()):
            raise BenchError(f"{name}: a run that ended gives no four whole codes")
        codes = {k: int(float(value)) for k, value in codes.items()}
    return {"stopped": stopped, "stop_us": float(stop_time[0]), "codes": codes if not stopped else {},
            "reversals": reversals}


def summary(runs, results):
    """The printed figures and the table of every run."""
    stopped = [run for run in runs if results[run["name"]]["stopped"]]
    lines = [f"runs = {len(runs)}", f"stopped_runs = {len(stopped)}",
             f"decisions = {sum(DECISIONS[run['gain']] for run in runs)}",
             f"time_reversals = {sum(results[run['name']]['reversals'] for run in runs)}"]
    table = ["run gain vref input_0 input_1 input_2 input_3 stopped stop_us codes"]
    for run in runs:
        result = results[run["name"]]
        codes = ",".join(str(result["codes"][k]) for k in sorted(result["codes"])) or "-"
        table.append(f"{run['name']} {run['gain']} {run['vref']} {' '.join(f'{v:g}' for v in run['inputs'])} "
                     f"{int(result['stopped'])} {result['stop_us']:.4f} {codes}")
    return lines, table


def sweep(root, header, netlist, folder, pdk_root, jobs):
    netlist_text = Path(netlist).read_text()
    body_lines = inline(Path(root) / DECK, root, cell_names(netlist_text))
    title, body = body_lines[0], "\n".join(line for line in body_lines[1:] if line.strip().lower() != ".end")
    runs, waiting, running, results = plan(), list(plan()), {}, {}
    while waiting or running:
        while waiting and len(running) < jobs:
            run = waiting.pop(0)
            place = Path(folder) / run["name"]
            place.mkdir(parents=True, exist_ok=True)
            deck = [f"{title} ({run['name']})", f".include {header}", f".include {netlist}",
                    f".include {Path(pdk_root) / KIT_CELLS}", cosim_links(body, place), *parameters(run), ".end", ""]
            running[run["name"]] = (place, *start(place, deck))
        time.sleep(5)
        for name, (place, process, log) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            if process.returncode != 0:
                raise BenchError(f"{name}: ngspice exited with {process.returncode}")
            results[name] = outcome((place / "run.log").read_text(errors="replace"), name)
            done = [run for run in runs if run["name"] in results]
            (Path(folder) / "sweep_partial.txt").write_text("\n".join(sum(summary(done, results), [])) + "\n")
    return summary(runs, results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.sweep")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    needed = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")}
    if missing := [name for name, value in needed.items() if not value]:
        print(f"tabrel.sweep: {', '.join(missing)} not set; run it through signoff sim", file=sys.stderr)
        return 2
    try:
        lines, table = sweep(Path.cwd(), needed["SIGNOFF_HEADER"], needed["SIGNOFF_NETLIST"], needed["SIGNOFF_DIR"],
                             needed["PDK_ROOT"], args.jobs)
    except BenchError as error:
        print(f"tabrel.sweep: {error}", file=sys.stderr)
        return 1
    (Path(needed["SIGNOFF_DIR"]) / "sweep.txt").write_text("\n".join(table) + "\n")
    print("\n".join(lines + table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
