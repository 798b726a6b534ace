import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import engine_flow  # noqa: E402
from engine_flow import ReportError  # noqa: E402


def slack_log(slow_max, slow_min, fast_max, fast_min):
    return "\n".join([
        "OpenROAD 26Q2",
        f"slack slow max {slow_max}",
        f"slack slow min {slow_min}",
        f"slack fast max {fast_max}",
        f"slack fast min {fast_min}",
    ]) + "\n"


def test_slacks_from_the_final_timing():
    text = slack_log("2.025466372401752e-8", "8.492406777804717e-10",
                     "2.3944810578768738e-8", "9.20488962830035e-11")
    setup, hold = engine_flow.worst_slacks_ns(text)
    assert setup == pytest.approx(20.2547, abs=1e-4)
    assert hold == pytest.approx(0.0920, abs=1e-4)


@pytest.mark.parametrize("slow, fast", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_worst_setup_whichever_corner(slow, fast):
    setup, _ = engine_flow.worst_slacks_ns(slack_log(slow, 5e-10, fast, 5e-10))
    assert setup == pytest.approx(1.0)


@pytest.mark.parametrize("slow, fast", [(-2e-11, 4e-11), (4e-11, -2e-11)])
def test_worst_hold_whichever_corner(slow, fast):
    _, hold = engine_flow.worst_slacks_ns(slack_log(1e-8, slow, 1e-8, fast))
    assert hold == pytest.approx(-0.02)


def test_missing_corner_fails():
    text = "slack slow max 1e-8\nslack slow min 1e-10\nslack fast max 1e-8\n"
    with pytest.raises(ReportError, match="fast min"):
        engine_flow.worst_slacks_ns(text)


@pytest.mark.parametrize("value", ["abc", "nan", "1e30"])
def test_garbled_or_unconstrained_slack_fails(value):
    with pytest.raises(ReportError):
        engine_flow.worst_slacks_ns(slack_log(1e-8, 1e-10, 1e-8, value))


def test_empty_log_fails():
    with pytest.raises(ReportError):
        engine_flow.worst_slacks_ns("")


def test_route_violations_from_metrics():
    text = '{"detailedroute__route__drc_errors__iter:3": 0, "detailedroute__route__drc_errors": 7}'
    assert engine_flow.route_violations(text) == 7


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__wirelength": 3050}',
    '{"detailedroute__route__drc_errors": ',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    "",
])
def test_missing_or_garbled_violations_fail(text):
    with pytest.raises(ReportError):
        engine_flow.route_violations(text)
