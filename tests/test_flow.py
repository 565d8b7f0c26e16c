import shutil
from pathlib import Path

import pytest

from tabrel.flow import STAGE, FlowError, read_power, read_results, read_route, read_slack, read_text

CASES = Path("tests/cases/flow")


def case(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS
def test_slack_of_a_routed_run():
    assert read_slack(case("slack.rpt")) == pytest.approx((123.2534, 0.1917))


def test_missed_hold_stays_negative():
    assert read_slack(case("slack_hold_missed.rpt")) == pytest.approx((123.2534, -0.042))


def test_route_counts():
    assert read_route(case("route.json")) == (0, 0)
    assert read_route(case("route_violations.json")) == (3, 1)


def test_power_is_the_higher_corner():
    assert read_power(case("power.rpt")) == pytest.approx(14.7)


def test_results_of_a_work_folder(tmp_path):
    for kind, name, target in [("reports", "slack.rpt", "corner_slack.rpt"),
                               ("logs", "route.json", "5_2_route.json"),
                               ("reports", "power.rpt", "6_finish.rpt")]:
        folder = tmp_path / kind / STAGE
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, folder / target)
    assert read_results(tmp_path) == {
        "setup_slack_ns": "123.2534",
        "hold_slack_ns": "0.1917",
        "drc_violations": "0",
        "antenna_violations": "0",
        "flow_power_uw": "14.700",
    }


# WORST OVER CORNERS
def test_worst_corner_in_both_orders():
    assert read_slack(case("slack_slow_worse.rpt")) == pytest.approx((-1.5, 0.1))
    assert read_slack(case("slack_fast_worse.rpt")) == pytest.approx((-1.5, 0.1))


# BAD INPUT
@pytest.mark.parametrize("name", [
    "slack_one_corner.rpt",
    "slack_garbled.rpt",
    "slack_unconstrained.rpt",
])
def test_bad_slack_fails(name):
    with pytest.raises(FlowError):
        read_slack(case(name))


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold nan\n",
    "slow setup 1.0\nslow hold 0.1\nnokit setup 1.0\nnokit hold 0.1\n",
])
def test_bad_slack_text_fails(text):
    with pytest.raises(FlowError):
        read_slack(text)


@pytest.mark.parametrize("text", [
    case("route_no_antenna.json"),
    case("route_garbled.json"),
    "[0, 0]",
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1}',
    '{"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(FlowError):
        read_route(text)


@pytest.mark.parametrize("name", ["power_one_corner.rpt", "power_garbled.rpt"])
def test_bad_power_fails(name):
    with pytest.raises(FlowError):
        read_power(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="can't read"):
        read_text(tmp_path / "corner_slack.rpt")
    with pytest.raises(FlowError):
        read_results(tmp_path)
