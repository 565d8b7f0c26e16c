import json
import math
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
STAGE = Path("ihp-sg13g2") / "tabrel_control" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"
CORES = 2
MINUTES = 30

# OpenSTA reports a slack near 1e30 where no path is constrained.
UNCONSTRAINED_NS = 1e6


class FlowError(RuntimeError):
    pass


# REPORT PARSING
def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} '{text}' is not finite")
    return value


def read_slack(text):
    """Worst setup and hold slack in ns over every corner, from the lines CORNER CHECK NS."""
    slack = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FlowError(f"slack line {number}: '{line}' is not CORNER CHECK NS "
                            f"with a corner of {', '.join(CORNERS)}")
        corner, check = words[:2]
        value = _number(words[2], f"slack line {number}: {corner} {check} slack")
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"slack line {number}: no {check} path is constrained at {corner}")
        if (corner, check) in slack:
            raise FlowError(f"slack line {number}: {corner} {check} is reported twice")
        slack[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"no slack reported for {', '.join(missing)}")
    return tuple(min(slack[corner, check] for corner in CORNERS) for check in CHECKS)


def read_route(text):
    """Detailed-route violations and antenna violations, from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    counts = []
    for name in (DRC_METRIC, ANTENNA_METRIC):
        if name not in metrics:
            raise FlowError(f"route metrics have no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {name} is {value!r}, not a count")
        counts.append(value)
    return tuple(counts)


def read_power(text):
    """Highest total power over the corners in uW, from the final report's report_power tables."""
    totals = {}
    corner = None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if words[:1] == ["Corner:"]:
            if len(words) != 2 or words[1] not in CORNERS:
                raise FlowError(f"power line {number}: '{raw.strip()}' names no known corner")
            corner = words[1]
        elif corner and words[:1] == ["Total"]:
            if len(words) < 5:
                raise FlowError(f"power line {number}: '{raw.strip()}' has no total column")
            if corner in totals:
                raise FlowError(f"power line {number}: {corner} has two totals")
            totals[corner] = _number(words[4], f"power line {number}: {corner} total")
            corner = None
    missing = [name for name in CORNERS if name not in totals]
    if missing:
        raise FlowError(f"no power total for {', '.join(missing)}")
    return max(totals.values()) * 1e6


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def read_results(work):
    setup, hold = read_slack(read_text(work / "reports" / STAGE / "corner_slack.rpt"))
    drc, antenna = read_route(read_text(work / "logs" / STAGE / "5_2_route.json"))
    power = read_power(read_text(work / "reports" / STAGE / "6_finish.rpt"))
    return {
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "drc_violations": str(drc),
        "antenna_violations": str(antenna),
        "flow_power_uw": f"{power:.3f}",
    }


# FLOW RUN
def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def _make(flow_home, work, cores, arguments, log):
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", *arguments]
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise FlowError(f"can't start make: {error.strerror}") from None
        try:
            status = process.wait(timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow took longer than {MINUTES} minutes and was stopped, see {log}")
    if status != 0:
        raise FlowError(f"make {' '.join(arguments) or 'all'} failed with status {status}, see {log}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set, so the OpenROAD flow can't be found")

    # The old results are removed first, so that a failed stage can never leave them to be read.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cores = min(len(os.sched_getaffinity(0)), CORES)

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _make(flow_home, work, cores, [], work / "flow.log")
    slack_step = [f"RUN_SCRIPT={SLACK_SCRIPT}", "RUN_LOG_NAME_STEM=7_corner_slack", "run"]
    _make(flow_home, work, cores, slack_step, work / "corner_slack.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu, cores


def main():
    try:
        work = work_folder()
        wall, cpu, cores = run_flow(work)
        figures = read_results(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU on {cores} cores, in {work}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
