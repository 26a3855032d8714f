from pathlib import Path

import pytest

from panbrix import flow

CASES = Path(__file__).resolve().parent / "cases"


def test_route_and_antenna_counts_are_the_last_ones():
    log = (CASES / "flow_route.log").read_text()
    assert flow.route_violations(log) == 2
    assert flow.antenna_violations(log) == 1


def test_missing_counts_fail():
    log = (CASES / "flow_route.log").read_text()
    without_antenna = "\n".join(line for line in log.splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(without_antenna)
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks((CASES / "flow_corner_slack.rpt").read_text())
    assert slacks[("slow", "setup")] == pytest.approx(19.8162)
    assert slacks[("fast", "hold")] == pytest.approx(0.2303)
    assert flow.worst_slacks(slacks) == pytest.approx((19.8162, 0.2303))


@pytest.mark.parametrize("slow, fast", [(-0.3, 2.0), (2.0, -0.3)])
def test_worst_slack_over_both_corners(slow, fast):
    report = f"slow setup {slow}\nslow hold {fast}\nfast setup {fast}\nfast hold {slow}\n"
    assert flow.worst_slacks(flow.corner_slacks(report)) == (-0.3, -0.3)


@pytest.mark.parametrize("report", [
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\n",
    "slow setup 1.0\nslow hold x\nfast setup 1.0\nfast hold 1.0\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0 ns\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1e30\nfast hold 1.0\n",
    "slow setup 1.0\nslow setup 2.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0\n",
    "",
])
def test_garbled_or_incomplete_slack_reports_fail(report):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(report)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.measure(tmp_path)
