"""The flow bench's reading of the router's log and of OpenSTA's slack lines."""

import pytest

from flow.run_flow import FlowError, route_violations, slacks

ROUTE = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 44.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

STA = """Startpoint: rst_n (input port clocked by strobe)
           38.808   slack (MET)
constrained = 1
setup_slack_ns = {setup}
hold_slack_ns = {hold}
"""


def test_the_last_router_count_is_taken():
    assert route_violations(ROUTE.format(last=0)) == 0
    assert route_violations(ROUTE.format(last=59)) == 59


def test_a_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no .* line"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no .* line"):
        route_violations("")


@pytest.mark.parametrize("last", ["", "x", "-3", "1.5"])
def test_a_garbled_router_line_fails(last):
    with pytest.raises(FlowError, match="garbled"):
        route_violations(ROUTE.format(last=last))


def test_slacks_keep_their_sign():
    assert slacks(STA.format(setup="38.8083", hold="-0.0421")) == {
        "setup_slack_ns": pytest.approx(38.8083), "hold_slack_ns": pytest.approx(-0.0421)}
    assert slacks(STA.format(setup="-1.25", hold="0.2004")) == {
        "setup_slack_ns": pytest.approx(-1.25), "hold_slack_ns": pytest.approx(0.2004)}


def test_missing_or_garbled_slack_fails():
    with pytest.raises(FlowError, match="0 lines of hold_slack_ns"):
        slacks("constrained = 1\nsetup_slack_ns = 3.0\n")
    with pytest.raises(FlowError, match="garbled"):
        slacks(STA.format(setup="3.0", hold="INF"))
    with pytest.raises(FlowError, match="garbled"):
        slacks(STA.format(setup="3.0 ns", hold="0.2"))
    with pytest.raises(FlowError, match="2 lines"):
        slacks(STA.format(setup="3.0", hold="0.2") + "setup_slack_ns = 4.0\n")


def test_an_unconstrained_design_fails():
    # OpenSTA reads 1e30 s of slack where no path is constrained
    with pytest.raises(FlowError, match="no constrained path"):
        slacks(STA.format(setup="1000000000000000019884624838656.0000", hold="0.2"))
    with pytest.raises(FlowError, match="unconstrained"):
        slacks(STA.format(setup="3.0", hold="0.2").replace("constrained = 1",
                                                           "constrained = 0"))
