from pathlib import Path

import pytest

from tabrel import sweep
from tabrel.spice import BenchError

CASES = Path("tests/cases/sweep")


def test_a_run_that_ended_gives_its_codes():
    result = sweep.outcome((CASES / "ended.log").read_text(), "g1_00")
    assert result == {"stopped": False, "stop_us": 106.0, "codes": {1: 3, 2: 41, 3: 20, 4: 57}, "reversals": 0}


def test_a_time_reversal_of_the_bridge_is_counted_not_fatal():
    result = sweep.outcome((CASES / "reversal.log").read_text(), "g1_01")
    assert not result["stopped"] and result["reversals"] == 1


def test_a_stopped_run_counts_and_gives_no_codes():
    result = sweep.outcome((CASES / "stopped.log").read_text(), "g1_01")
    assert result["stopped"] and result["stop_us"] == pytest.approx(83.7589) and result["codes"] == {}


@pytest.mark.parametrize("log, says", [
    ("no_stops.log", "no stops"),
    ("missing_code.log", "four whole codes"),
    ("garbled_code.log", "four whole codes"),
    ("error.log", "no such vector"),
])
def test_bad_logs_fail(log, says):
    with pytest.raises(BenchError, match=says):
        sweep.outcome((CASES / log).read_text(), "g1_02")


def test_an_empty_log_fails():
    with pytest.raises(BenchError):
        sweep.outcome("", "g1_03")


def test_stopped_runs_are_counted_in_either_order():
    runs = [{"name": "a", "gain": 1, "vref": 1.2, "inputs": (1.0, 1.0, 2.0, 3.0)},
            {"name": "b", "gain": 4, "vref": 1.8, "inputs": (-1.0, -1.0, 2.0, 3.0)}]
    ended = {"stopped": False, "stop_us": 106.0, "codes": {1: 3, 2: 40, 3: 41, 4: 42}, "reversals": 1}
    stopped = {"stopped": True, "stop_us": 50.0, "codes": {}, "reversals": 0}
    for results in ({"a": ended, "b": stopped}, {"a": stopped, "b": ended}):
        lines, table = sweep.summary(runs, results)
        assert lines == ["runs = 2", "stopped_runs = 1", f"decisions = {192 + 48}", "time_reversals = 1"]
        assert len(table) == 3
    lines, _ = sweep.summary(runs, {"a": stopped, "b": stopped})
    assert lines[1] == "stopped_runs = 2"


def test_the_plan_is_fixed_and_covers_the_range():
    runs = sweep.plan()
    assert runs == sweep.plan()
    inputs = [value for run in runs if run["gain"] == 1 for value in run["inputs"]]
    assert min(inputs) == -250 and max(inputs) == 250
    assert {run["vref"] for run in runs} == {1.2, 1.5, 1.8} and {run["gain"] for run in runs} == {1, 4}
    assert sum(sweep.DECISIONS[run["gain"]] for run in runs) >= 2400
