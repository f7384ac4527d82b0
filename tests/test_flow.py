import json
from pathlib import Path

import pytest

from benches import flow

# metrics of a finished run, and a detailed route stopped after its first iteration
CASES = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def final():
    return json.loads((CASES / "6_report.json").read_text())


@pytest.fixture
def route():
    return json.loads((CASES / "5_2_route.json").read_text())


@pytest.fixture
def report():
    return (CASES / "5_route_drc.rpt").read_text()


def test_known_run(final, route, report):
    values = flow.figures(final, route, report)
    assert values["setup_slack_ns"] == pytest.approx(0.177164)
    assert values["hold_slack_ns"] == pytest.approx(0.308999)
    assert values["route_violations"] == 3


def test_antenna_nets_count_as_violations(final, route, report):
    route["detailedroute__antenna__violating__nets"] = 2
    assert flow.figures(final, route, report)["route_violations"] == 5


def test_clean_route(final, route):
    route["detailedroute__route__drc_errors"] = 0
    assert flow.figures(final, route, "")["route_violations"] == 0


def test_garbled_report_fails(final, route, report):
    garbled = report.replace("violation type:", "violation kind:", 1)
    with pytest.raises(flow.FlowError):
        flow.figures(final, route, garbled)


def test_report_and_metrics_must_agree(final, route, report):
    route["detailedroute__route__drc_errors"] = 0
    with pytest.raises(flow.FlowError):
        flow.figures(final, route, report)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
@pytest.mark.parametrize("value", [None, "0.1", "nan", 1e30, float("nan")])
def test_missing_or_unparsed_slack_fails(final, route, report, key, value):
    if value is None:
        del final[key]
    else:
        final[key] = value
    with pytest.raises(flow.FlowError):
        flow.figures(final, route, report)


@pytest.mark.parametrize("value", [None, -1, 1.5, "3"])
def test_missing_or_unparsed_count_fails(final, route, report, value):
    key = "detailedroute__antenna__violating__nets"
    if value is None:
        del route[key]
    else:
        route[key] = value
    with pytest.raises(flow.FlowError):
        flow.figures(final, route, report)


def test_derate_and_corners():
    flow.check_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowError):
        flow.check_derate("set_timing_derate -late 1.0500\n")
    flow.check_corners("read_liberty -corner slow a.lib\nread_liberty -corner fast b.lib\n")
    with pytest.raises(flow.FlowError):
        flow.check_corners("read_liberty -corner slow a.lib\n")
