import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "flow_run", pathlib.Path(__file__).parent.parent / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)
FlowError = flow_run.FlowError

STA_REPORT = """\
=== check_setup
=== end
max_delay/setup group CLK
worst slack max 24.160
worst slack min -0.125
"""

APPLIED_SDC = """\
create_clock -name CLK -period 50.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

DRC_REPORT = """\
violation type: Short
	srcs: net1 net2
	bbox = ( 10.0, 20.0 ) - ( 10.5, 20.2 ) on Layer Metal2
violation type: Metal2 spacing
	srcs: net3
	bbox = ( 11.0, 20.0 ) - ( 11.5, 20.2 ) on Layer Metal2
"""


def metrics(drc, antenna):
    return {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}


# SLACK
def test_setup_and_hold_are_not_swapped():
    assert flow_run.worst_slack(STA_REPORT, "max") == pytest.approx(24.16)
    assert flow_run.worst_slack(STA_REPORT, "min") == pytest.approx(-0.125)


@pytest.mark.parametrize("text", [
    "worst slack max 24.160\n",
    "worst slack min abc\nworst slack max 1.0\n",
    "worst slack min INF\nworst slack max 1.0\n",
    "worst slack min 1e+30\nworst slack max 1.0\n",
    "worst slack min 0.1\nworst slack min 0.2\nworst slack max 1.0\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow_run.worst_slack(text, "min")


def test_check_setup_must_be_clean():
    flow_run.check_setup_clean(STA_REPORT)
    with pytest.raises(FlowError):
        flow_run.check_setup_clean("=== check_setup\nWarning: There is 1 input port missing set_input_delay.\n=== end\n")
    with pytest.raises(FlowError):
        flow_run.check_setup_clean("worst slack max 24.160\n")


# DERATE
def test_derate_of_the_applied_sdc():
    assert flow_run.derate_pct(APPLIED_SDC) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, expected", [(0.97, 1.05, 3.0), (0.95, 1.02, 2.0)])
def test_smaller_side_of_the_derate_counts(early, late, expected):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow_run.derate_pct(sdc) == pytest.approx(expected)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -late 1.0500\n",
    "create_clock -name CLK -period 50.0000 [get_ports {clk}]\n",
    "set_timing_derate -early 0.95x\nset_timing_derate -late 1.05\n",
])
def test_missing_or_garbled_derate_fails(sdc):
    with pytest.raises(FlowError):
        flow_run.derate_pct(sdc)


# ROUTING
def test_route_violations_add_drc_and_antenna():
    assert flow_run.route_violations(metrics(0, 0), "") == 0
    assert flow_run.route_violations(metrics(2, 0), DRC_REPORT) == 2
    assert flow_run.route_violations(metrics(2, 3), DRC_REPORT) == 5


def test_route_report_must_agree_with_metrics():
    with pytest.raises(FlowError):
        flow_run.route_violations(metrics(0, 0), DRC_REPORT)


@pytest.mark.parametrize("data", [{}, {"detailedroute__route__drc_errors": 0}, metrics("none", 0)])
def test_missing_route_metric_fails(data):
    with pytest.raises(FlowError):
        flow_run.route_violations(data, "")
