import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CONTROL = "rtl/tabrel_control.sv"
MODEL = "model/tabrel_channel_model.sv"
BENCH = "bench/logic/tabrel_logic_bench.sv"
RESET_TEST = "bench/logic/tabrel_reset_test.sv"
TIMEOUT_S = 900
FIGURE = re.compile(r"(\w+)\s*=\s*(.*)")
COUNT = re.compile(r"[0-9]+")


class LogicError(RuntimeError):
    pass


# READING
def counts(text, names, source):
    """Whole numbers printed as NAME = N, each of the names exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise LogicError(f"{source} printed {match[1]} twice")
        if not COUNT.fullmatch(match[2]):
            raise LogicError(f"{source}: {match[1]} '{match[2]}' is not a count")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{source} printed no {' and no '.join(missing)} line")
    return found


def read_bench(text, source="the logic bench"):
    figures = counts(text, ("checks", "failures"), source)
    lines = text.splitlines()
    failed = [line for line in lines if line.startswith("FAIL ")]
    if figures["checks"] == 0:
        raise LogicError(f"{source} made no check")
    if figures["failures"] > figures["checks"]:
        raise LogicError(f"{source} counted {figures['failures']} failures in {figures['checks']} checks")
    if len(failed) != figures["failures"]:
        raise LogicError(f"{source} counted {figures['failures']} failures but printed {len(failed)}")
    conversions = [line.split()[1:] for line in lines if line.startswith("conversion ")]
    return {**figures, "failed": failed, "conversions": conversions}


def read_reset(text, source="the reset test"):
    figures = counts(text, ("samples", "unknowns"), source)
    unknown = [line for line in text.splitlines() if line.startswith("UNKNOWN ")]
    if figures["samples"] == 0:
        raise LogicError(f"{source} took no sample")
    if bool(unknown) != bool(figures["unknowns"]):
        raise LogicError(f"{source} counted {figures['unknowns']} unknown bits but printed {len(unknown)} samples with any")
    return {**figures, "unknown": unknown}


def mismatches(first, second):
    """Conversion records that differ between two runs of the bench, missing ones included."""
    return sum(a != b for a, b in zip(first, second)) + abs(len(first) - len(second))


# RUNNING
def sources(root, names):
    paths = [root / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise LogicError(f"missing {', '.join(missing)}")
    return [str(path) for path in paths]


def execute(command, what, place):
    try:
        done = subprocess.run(command, cwd=place, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} did not finish within {TIMEOUT_S} s") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-20:])
        raise LogicError(f"{what} failed with exit code {done.returncode}:\n{tail}")
    return done.stdout


def icarus_bench(root, work):
    image = work / "logic_bench.vvp"
    execute(["iverilog", "-g2012", "-s", "tabrel_logic_bench", "-o", str(image),
             *sources(root, (CONTROL, MODEL, BENCH))], "iverilog on the logic bench", work)
    return read_bench(execute(["vvp", "-n", str(image)], "the logic bench in Icarus", work),
                      "the logic bench in Icarus")


def icarus_reset(root, work):
    image = work / "reset_test.vvp"
    execute(["iverilog", "-g2012", "-s", "tabrel_reset_test", "-o", str(image),
             *sources(root, (CONTROL, RESET_TEST))], "iverilog on the reset test", work)
    return read_reset(execute(["vvp", "-n", str(image)], "the reset test in Icarus", work))


# The C++ build is held to two jobs to share the machine with other benches, and its precompiled
# headers (140 MB) are removed once the bench is built.
def verilator_bench(root, work):
    build = work / "verilator"
    execute(["verilator", "--binary", "--timing", "-j", "2", "--top-module", "tabrel_logic_bench",
             "-Mdir", str(build), "-o", "tabrel_logic_bench", *sources(root, (CONTROL, MODEL, BENCH))],
            "verilator on the logic bench", work)
    for header in build.glob("*.gch"):
        header.unlink()
    return read_bench(execute([str(build / "tabrel_logic_bench")], "the logic bench in Verilator", work),
                      "the logic bench in Verilator")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tabrel.logic")
    parser.add_argument("--root", default=".", help="project whose RTL, model and benches are run")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic").resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        icarus = icarus_bench(root, work)
        reset = icarus_reset(root, work)
        verilator = verilator_bench(root, work)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for simulator, run in (("icarus", icarus), ("verilator", verilator)):
        for line in run["failed"]:
            print(f"{simulator}: {line}")
    for line in reset["unknown"]:
        print(f"icarus: {line}")
    print(f"checks = {icarus['checks']}")
    print(f"failures = {icarus['failures']}")
    print(f"reset_samples = {reset['samples']}")
    print(f"unknowns = {reset['unknowns']}")
    print(f"checks_verilator = {verilator['checks']}")
    print(f"failures_verilator = {verilator['failures']}")
    print(f"mismatches_verilator = {mismatches(icarus['conversions'], verilator['conversions'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
