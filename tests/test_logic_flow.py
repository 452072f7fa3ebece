import pytest

from tafcyc import logic_flow

STA_LOG = """Startpoint: SEL[3] (input port clocked by clk)
setup_slack = 5.4541
hold_slack = -0.0312
"""


def test_slacks_keep_their_sign():
    assert logic_flow.slacks(STA_LOG) == {"setup": 5.4541, "hold": -0.0312}


def test_a_missing_or_doubled_slack_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.slacks("setup_slack = 5.4541\n")
    with pytest.raises(logic_flow.FlowError, match="twice"):
        logic_flow.slacks(STA_LOG + "setup_slack = 1.0000\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.slacks("setup_slack = five\nhold_slack = 0.2\n")


def test_route_violations_are_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n")
    assert logic_flow.route_violations(report) == 2
    report.write_text("")
    assert logic_flow.route_violations(report) == 0
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(tmp_path / "missing.rpt")


def test_design_violations_need_every_count(tmp_path):
    finish = tmp_path / "6_finish.rpt"
    route = tmp_path / "5_2_route.log"
    finish.write_text("max slew violation count 2\nmax fanout violation count 0\nmax cap violation count 1\n")
    route.write_text("[INFO GRT-0012] Found 3 antenna violations.\n")
    assert logic_flow.design_violations(finish, route) == 6
    finish.write_text("max slew violation count 2\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.design_violations(finish, route)
